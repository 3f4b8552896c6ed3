Tank amplitude detector threshold and supply hold-off
.include ../ip/peakdet.sp

.param vdd=1.2
.param fosc=6e9
.param vcm=0.5
.options method=trap

* supplies: vddvco drops from 1.0 V to 0.5 V, then ramps back through the hold-off level
vdd vdd 0 {vdd}
vss vss 0 0
vldo vddvco 0 pwl(0 1.0 380n 1.0 385n 0.5 415n 0.5 420n 0.78 470n 0.97)

* reference as the bias block drives it
vref vrefsrc 0 0.6
rref vrefsrc vth 10k

* differential peak amplitude ramps 0.3 -> 0.5 V and back, then holds 0.6 V
vamp amp 0 pwl(0 0.3 20n 0.3 170n 0.5 320n 0.3 330n 0.6)
bsrcp srcp 0 v = {vcm} + v(amp) / 2 * sin(2 * pi * {fosc} * time)
bsrcn srcn 0 v = {vcm} - v(amp) / 2 * sin(2 * pi * {fosc} * time)
rsrcp srcp outp 20
rsrcn srcn outn 20

* device under test, loaded by a logic input
xdut vddvco vss vdd outp outn vth amp_ok peakdet
xloadp amp_ok_n amp_ok vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xloadn amp_ok_n amp_ok vss vss sg13_lv_nmos w=0.74u l=0.13u

* 30 steps a cycle, enough for a peak within 1 mV
.tran 5.556p 470n 0 5.556p

.control
run
meas tran trise when v(amp_ok)=0.6 td=20n rise=1
meas tran tfall when v(amp_ok)=0.6 fall=1
meas tran arise find v(amp) at=trise
meas tran afall find v(amp) at=tfall
meas tran okhigh min v(amp_ok) from=360n to=380n
meas tran oklow max v(amp_ok) from=395n to=415n
meas tran trelease when v(amp_ok)=0.6 td=416n rise=1
meas tran release find v(vddvco) at=trelease
meas tran vddlevel avg v(vdd) from=20n to=320n
meas tran ivdd avg i(vdd) from=20n to=320n
meas tran ivco avg i(vldo) from=20n to=320n
let threshold_vpp = arise + afall
let ramp_lag_vpp = arise - afall
let current_ua = -(ivdd + ivco) * 1e6
let held_low = oklow lt 0.1 * vddlevel
let high_above = okhigh gt 0.9 * vddlevel
echo threshold_vpp = $&threshold_vpp
echo ramp_lag_vpp = $&ramp_lag_vpp
echo amp_ok_min_v = $&okhigh
echo amp_ok_high = $&high_above
echo amp_ok_low_supply_v = $&oklow
echo amp_ok_held_low = $&held_low
echo release_vddvco_v = $&release
echo current_ua = $&current_ua
.endc
.end
