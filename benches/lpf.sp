Loop filter impedance and preset
.include ../ip/cgm_bias.sp
.include ../ip/lpf.sp

.param vdd=1.2
.options method=trap

* supplies and the bias block, whose vref every filter's preset takes
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss vdd ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias

* impedance: vctrl driven by a small-signal source, preset open
vac vac vss dc 0.5 ac 1
xz vdd vss vac vref vss lpf

* preset from 0 V and from the supply, released at 10 ns
vpre presetsrc vss pulse(0 {vdd} 10n 100p 100p 10u 20u)
rpre presetsrc preset 1k
vddl vddl 0 {vdd}
xlow vddl vss vclow vref preset lpf
xhigh vdd vss vchigh vref preset lpf
.ic v(vclow)=0 v(xlow.mid)=0 v(vchigh)=1.1 v(xhigh.mid)=1.1

* leakage of the open preset switch across the output range
vleak vleak vss 0.5
xleak vdd vss vleak vref vss lpf

.control
  echo lpf: impedance from vctrl
  ac dec 50 1e4 1e10
  let z = -1 / i(vac)
  let zmag = abs(z)
  meas ac z1m find zmag at=1e6
  meas ac z16m find zmag at=16e6
  let z_1mhz_kohm = z1m / 1e3
  let z_16mhz_kohm = z16m / 1e3
  echo z_1mhz_kohm = $&z_1mhz_kohm
  echo z_16mhz_kohm = $&z_16mhz_kohm

  * C2 from the admittance at 1 GHz, then R and C1 from the rest at 1 MHz
  let yim = imag(-i(vac))
  meas ac y1g find yim at=1e9
  let c2 = y1g / (2 * 3.14159265 * 1e9)
  let yb = -i(vac) - j(2 * 3.14159265 * frequency * c2)
  let zbre = real(1 / yb)
  let zbim = imag(1 / yb)
  meas ac rfit find zbre at=1e6
  meas ac xfit find zbim at=1e6
  let c1 = -1 / (2 * 3.14159265 * 1e6 * xfit)
  let zero_mhz = 1 / (2 * 3.14159265 * rfit * c1) / 1e6
  let pole_mhz = (c1 + c2) / (2 * 3.14159265 * rfit * c1 * c2) / 1e6
  let r_kohm = rfit / 1e3
  let c1_pf = c1 * 1e12
  let c2_pf = c2 * 1e12
  echo r_kohm = $&r_kohm
  echo c1_pf = $&c1_pf
  echo c2_pf = $&c2_pf
  echo zero_mhz = $&zero_mhz
  echo pole_mhz = $&pole_mhz

  echo lpf: preset settling
  tran 2n 4u
  meas tran preset_v find v(vclow) at=4u
  meas tran preset_high_v find v(vchigh) at=4u
  meas tran vlow_2us find v(vclow) at=2u
  meas tran vhigh_2us find v(vchigh) at=2u
  meas tran ipreset avg i(vddl) from=3u to=4u
  let elow = abs(vlow_2us - preset_v)
  let ehigh = abs(vhigh_2us - preset_high_v)
  let preset_err_2us_mv = 500 * (elow + ehigh + abs(elow - ehigh))
  let preset_on_ua = -ipreset * 1e6
  echo preset_v = $&preset_v
  echo preset_from_top_v = $&preset_high_v
  echo preset_err_2us_mv = $&preset_err_2us_mv
  echo preset_on_ua = $&preset_on_ua

  echo lpf: open switch leakage
  dc vleak 0.2 0.8 0.6
  let leak = abs(i(vleak))
  let preset_leak_pa = vecmax(leak) * 1e12
  echo preset_leak_pa = $&preset_leak_pa
.endc
.end
