VCO core with its coil, buffers and peak detector
.include ../ip/coil.sp
.include ../ip/vco_core.sp
.include ../ip/cmlbuf.sp
.include ../ip/peakdet.sp
.include ../ip/cgm_bias.sp

.param vdd=1.2
.param band=10
.param vctrl=0.5
.param tail=4
.param vsupply=1.0
.options method=trap

* code bits
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}
.param t0={tail-2*floor(tail/2)} t1={floor(tail/2)-2*floor(tail/4)} t2={floor(tail/4)-2*floor(tail/8)}

* supplies, vddvco through 1 ohm with 20 pF of decoupling
vdd vdd 0 {vdd}
vss vss 0 0
vldo ldo step {vsupply}
vstep step 0 0
rldo ldo vddvco 1
cdec vddvco 0 20p
vsense vddvco vddcore 0

* varactor and NMOS gate biases from the bias block
xbias vdd vss vdd ib_sscp ib_fll ib_bias vref vvar vbn cgm_bias
xmsscp ib_sscp ib_sscp vss vss sg13_lv_nmos w=2u l=2u
xmfll ib_fll ib_fll vss vss sg13_lv_nmos w=2u l=2u

* control voltage through the loop filter's series resistor and C2
vtune tune 0 {vctrl}
rtune tune vctrl 5k
ctune vctrl 0 2p

* band and tail codes from logic drivers through 1 kohm
vb0 b0src 0 {vdd*b0}
vb1 b1src 0 {vdd*b1}
vb2 b2src 0 {vdd*b2}
vb3 b3src 0 {vdd*b3}
rb0 b0src band0 1k
rb1 b1src band1 1k
rb2 b2src band2 1k
rb3 b3src band3 1k
vt0 t0src 0 {vdd*t0}
vt1 t1src 0 {vdd*t1}
vt2 t2src 0 {vdd*t2}
rt0 t0src tail0 1k
rt1 t1src tail1 1k
rt2 t2src tail2 1k

* device under test
xvco vddcore vss outp outn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln vss coil

* one kick across the tank to start it
ikick lp ln pwl(0 0 50p 1m 100p 0)

* buffer bias line from the bias block
vibcml ib_bias ibcml 0

* loads: both tank buffers and the peak detector
xbufa vdd vss outp outn bufap bufan ibcml cmlbuf
xbufb vdd vss outp outn bufbp bufbn ibcml cmlbuf
cbufap bufap 0 20f
cbufan bufan 0 20f
cbufbp bufbp 0 20f
cbufbn bufbn 0 20f
xpeak vddvco vss vdd outp outn vref amp_ok peakdet
camp amp_ok 0 5f

* 50 steps a cycle, frequency and swing over 20 cycles after start-up
.tran 3.333p 14n 0 3.333p

.control
* run at the nominal supply
run
let vdiff = v(outp) - v(outn)
let vcm = (v(lp) + v(ln)) / 2
meas tran tfirst when vdiff=0 td=10n rise=1
meas tran tlast when vdiff=0 td=10n rise=19
meas tran swing pp vdiff from=10n to=13.9n
meas tran icore avg i(vsense) from=10n to=13.9n
meas tran tankcm avg vcm from=10n to=13.9n
meas tran ampok avg v(amp_ok) from=12n to=13.9n
let f_ghz = 18 / (tlast - tfirst) / 1e9
let amplitude = swing / 2
let i_ma = icore * 1000
echo f_ghz = $&f_ghz
echo amplitude = $&amplitude
echo i_ma = $&i_ma
echo tank_cm = $&tankcm
echo amp_ok = $&ampok
set nominal = $&f_ghz

* rerun 50 mV higher for the supply pushing
alter vstep dc = 0.05
run
let vdiff = v(outp) - v(outn)
meas tran tfirsthigh when vdiff=0 td=10n rise=1
meas tran tlasthigh when vdiff=0 td=10n rise=19
let raised = 18 / (tlasthigh - tfirsthigh) / 1e9
let pushing = (raised - $nominal) / 0.05 * 1000
echo pushing_mhz_per_v = $&pushing
.endc
.end
