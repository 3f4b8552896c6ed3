* regulator and varactor bias, loaded by the oscillator at its DC point

vdd vdd 0 dc @vdd@ ac 1
@codes@
xbias vdd 0 vdd ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xldo vdd 0 vref vdd vddvco ldo_ok ldo
xlpf vdd 0 vctrl vref vdd lpf
xvco vddvco 0 tankp tankn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln 0 coil
xpeak vddvco 0 vdd tankp tankn vref amp_ok peakdet
xbufa vdd 0 tankp tankn outa_p outa_n ib_cml cmlbuf
xbufb vdd 0 tankp tankn bufp bufn ib_cml cmlbuf
cla_p outa_p 0 70f   $ estimated load: output gate inputs
cla_n outa_n 0 70f   $ estimated load: output gate inputs
clb_p bufp 0 120f   $ estimated load: samplers and converter
clb_n bufn 0 120f   $ estimated load: samplers and converter

* Average each pair's two gates through noiseless resistors. The common part moves the pair's bias,
* while the difference belongs to the oscillator's own noise.
rngate1 xvco.ngate1 ngate_mean 1g noisy=0
rngate2 xvco.ngate2 ngate_mean 1g noisy=0
rpgate1 xvco.pgate1 pgate_mean 1g noisy=0
rpgate2 xvco.pgate2 pgate_mean 1g noisy=0

.control
op
@analyses@
.endc
.end
