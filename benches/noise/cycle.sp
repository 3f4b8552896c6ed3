* oscillator with its tank held at one point of the cycle

* The tank is held through noiseless 1 ohm probes, so their voltage is the tank's short-circuit
* current. The regulator, bias and filter are the real blocks, so a little of their noise, counted
* again through pushing, K_VCO and the filter path, is included here too.
vdd vdd 0 dc @vdd@ ac 1
@codes@
xbias vdd 0 vdd ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xldo vdd 0 vref vdd vddvco ldo_ok ldo
xlpf vdd 0 vctrl vref 0 lpf
rhold vctrl hold 100k noisy=0
vhold hold 0 @vctrl@
xvco vddvco 0 tankp tankn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xpeak vddvco 0 vdd tankp tankn vref amp_ok peakdet
xbufa vdd 0 tankp tankn outa_p outa_n ib_cml cmlbuf
xbufb vdd 0 tankp tankn bufp bufn ib_cml cmlbuf
cla_p outa_p 0 70f   $ estimated load: output gate inputs
cla_n outa_n 0 70f   $ estimated load: output gate inputs
clb_p bufp 0 120f   $ estimated load: samplers and converter
clb_n bufn 0 120f   $ estimated load: samplers and converter
rlp lp held_p 1 noisy=0
vlp held_p 0 @plus@
rln ln held_n 1 noisy=0
vln held_n 0 @minus@

.control
op
@analyses@
.endc
.end
