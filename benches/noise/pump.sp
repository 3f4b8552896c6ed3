* buffer B, tracking samplers and the pump

vdd vdd 0 dc @vdd@ ac 1
xbias vdd 0 vdd ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xbias_off vdd 0 vdd ib_sscp_off ib_fll_off ib_cml_off vref_off vvar_off vbn_off cgm_bias

* The buffers' inputs are AC-coupled, so any tank level serves.
vtank tank 0 dc @vtank@
xbufb vdd 0 tank tank bufp bufn ib_cml cmlbuf
xbufa vdd 0 tank tank outa_p outa_n ib_cml cmlbuf
cla_p outa_p 0 70f   $ estimated load: output gate inputs
cla_n outa_n 0 70f   $ estimated load: output gate inputs

* samplers tracking
vsmp smp 0 0
vsmpb smpb 0 @vdd@
xsspd vdd 0 bufp bufn smp smpb hp hn sspd

* The pump gates take the buffer's DC level through 1 Gohm, noiseless, and each pump output is
* held at vctrl through a noiseless 1 ohm probe.
rhp hp bufp 1g noisy=0
rhn hn bufn 1g noisy=0
xsscp vdd 0 hp hn vdd ib_sscp vctrl sscp
rprobe vctrl hold 1 noisy=0
vhold hold 0 @vctrl@

* the same pump disabled
rhp_off hp_off bufp 1g noisy=0
rhn_off hn_off bufn 1g noisy=0
xsscp_off vdd 0 hp_off hn_off 0 ib_sscp_off vctrl_off sscp
rprobe_off vctrl_off hold_off 1 noisy=0
vhold_off hold_off 0 @vctrl@

.control
op
@analyses@
.endc
.end
