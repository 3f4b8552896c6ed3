Oscillator gate bias rejection and noise
.include ../ip/cgm_bias.sp
.include ../ip/ldo.sp
.include ../ip/vco_core.sp
.include ../ip/coil.sp
.include ../ip/cmlbuf.sp
.include ../ip/peakdet.sp

.param vdd=1.2
.options method=trap

* supply with the small signal on it
vsup vdd 0 dc {vdd} ac 1
vss vss 0 0
ven en 0 {vdd}

* bias block and regulator
xbias vdd vss en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xmsscp ib_sscp ib_sscp vss vss sg13_lv_nmos w=2u l=2u
xmfll ib_fll ib_fll vss vss sg13_lv_nmos w=2u l=2u
xldo vdd vss vref en vddvco ldo_ok ldo
cok ldo_ok vss 5f

* oscillator at its DC point, lock-window vctrl, tail code 0, middle band
vtune vctrl vss 0.5
vb0 band0 vss 0
vb1 band1 vss 0
vb2 band2 vss 0
vb3 band3 vss {vdd}
vt0 tail0 vss 0
vt1 tail1 vss 0
vt2 tail2 vss 0
xvco vddvco vss tankp tankn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln vss coil
xpeak vddvco vss vdd tankp tankn vref amp_ok peakdet
camp amp_ok vss 5f

* buffers with their estimated loads
xbufa vdd vss tankp tankn outa_p outa_n ib_cml cmlbuf
xbufb vdd vss tankp tankn bufp bufn ib_cml cmlbuf
xbufc vdd vss tankp tankn outc_p outc_n ib_cml cmlbuf
cla_p outa_p vss 70f
cla_n outa_n vss 70f
clb_p bufp vss 120f
clb_n bufn vss 120f
clc_p outc_p vss 40f
clc_n outc_n vss 40f

* Average each pair's two gates through noiseless resistors. The common part moves the pair's bias,
* while the difference belongs to the oscillator's own noise.
rngate1 xvco.ngate1 ngate_mean 1g noisy=0
rngate2 xvco.ngate2 ngate_mean 1g noisy=0
rpgate1 xvco.pgate1 pgate_mean 1g noisy=0
rpgate2 xvco.pgate2 pgate_mean 1g noisy=0

.control
op
let vbn_v = v(vbn)
let vsg_p_v = v(vddvco) - v(xvco.pgate1)
echo vbn_v = $&vbn_v
echo pmos_vsg_v = $&vsg_p_v

* supply rejection at 1 MHz at the NMOS gates and across the PMOS gates and source
ac lin 1 1meg 1meg
let vbn_psrr_db = -db(v(ngate_mean))
let pgate_psrr_db = -db(v(vddvco) - v(pgate_mean))
let vddvco_psrr_db = -db(v(vddvco))
echo vbn_psrr_db = $&vbn_psrr_db
echo pgate_psrr_db = $&pgate_psrr_db
echo vddvco_psrr_db = $&vddvco_psrr_db

* noise power averaged over 1-20 MHz
noise v(ngate_mean) vsup lin 39 1meg 20meg
setplot noise2
let vbn_noise_nv_rthz = onoise_total / sqrt(19e6) * 1e9
echo vbn_noise_nv_rthz = $&vbn_noise_nv_rthz
noise v(vddvco, pgate_mean) vsup lin 39 1meg 20meg
setplot noise4
let pgate_noise_nv_rthz = onoise_total / sqrt(19e6) * 1e9
echo pgate_noise_nv_rthz = $&pgate_noise_nv_rthz
.endc
.end
