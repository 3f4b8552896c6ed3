* oscillator kicked at spread phases of its cycle

* supply, bias and regulator
vdd vdd 0 @vdd@
ven en 0 @vdd@
xbias vdd 0 en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xldo vdd 0 vref en vddvco ldo_ok ldo

* Raise the core's supply above the regulator output for the pushing run only, and vbn or the PMOS
* gate line for the gain runs.
vpush vddcore vddvco dc @push@
vbnstep vbn_core vbn dc @vbnstep@
ipgate 0 xvco.vbp dc @pgate@

* Hold vctrl at its lock level through 100 kohm, far slower than the run, with the filter out
* of preset as in lock. An initial condition, and then 10 Mohm, each left vctrl near 0.2 V in one
* slow run's operating point.
xlpf vdd 0 vctrl vref 0 lpf
rhold vctrl hold 100k noisy=0
vhold hold 0 @vctrl@

* band and tail codes
@codes@

* oscillator, coil and the blocks on the tank
xvco vddcore 0 tankp tankn lp ln vctrl vvar vbn_core band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln 0 coil
xpeak vddcore 0 vdd tankp tankn vref amp_ok peakdet
xbufa vdd 0 tankp tankn outa_p outa_n ib_cml cmlbuf
xbufb vdd 0 tankp tankn bufp bufn ib_cml cmlbuf
cla_p outa_p 0 70f   $ estimated load: output gate inputs
cla_n outa_n 0 70f   $ estimated load: output gate inputs
clb_p bufp 0 120f   $ estimated load: samplers and converter
clb_n bufn 0 120f   $ estimated load: samplers and converter

* start the oscillator, then kick the tank
istart ln lp pwl(0 0 10p 20m 20p 0)
ikick ln lp pwl(@kicks@)

.save v(lp) v(ln) v(vddcore) v(vctrl) v(vvar) v(xvco.pgate1)
.control
tran @step@ @stop@ 0 @step@
wrdata @name@.dat v(lp) v(ln) v(vddcore) v(vctrl) v(vvar) v(xvco.pgate1)
.endc
.end
