Sampling detector, held difference and track bandwidth
.include ../ip/sspd.sp
.include ../ip/sscp.sp

.param vdd=1.2
.param period=5n
.param edge=25p
.param fvco=6e9
.param amp=0.35
.param phi=0
* The sampling phase phi is referred to the 50 % point of the first smp rising edge at its source.
.param tsample={1n + edge/2}
.param phase0={phi - 360*(fvco*tsample - floor(fvco*tsample))}
.options method=trap

* supplies and pump bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ib 10u

* buffer outputs: 6 GHz differential sine at vdd-0.35, each behind the 250 ohm load
vsp srcp vss dc {vdd-0.35} sin({vdd-0.35} {amp} {fvco} 0 0 {phase0}) ac 0.5
vsn srcn vss dc {vdd-0.35} sin({vdd-0.35} {-amp} {fvco} 0 0 {phase0}) ac 0.5 180
rbp srcp inp 250
rbn srcn inn 250

* buffer drain and route capacitance, estimated
cbp inp vss 15f
cbn inn vss 15f

* reference clocks with 25 ps edges; the pump enable lags smp by one gate
vsmp smpsrc vss pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vsmpb smpbsrc vss pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
ven ensrc vss pulse(0 {vdd} 1.05n {edge} {edge} {period/2-edge} {period})
rsmp smpsrc smp 100
rsmpb smpbsrc smpb 100
ren ensrc en 100

* device under test, loaded by the pump
xsspd vdd vss inp inn smp smpb hp hn sspd
xsscp vdd vss hp hn en ib vc sscp
vctrl vc vss 0.5

.control
  echo sspd: held difference in phase and in quadrature with the sampling edge
  alterparam phi = 0
  reset
  tran 3p 18.6n
  let hdiff = v(hp) - v(hn)
  meas tran held0 avg hdiff from=16.2n to=18.4n
  set h0 = "$&held0"
  alterparam phi = 90
  reset
  tran 3p 18.6n
  let hdiff = v(hp) - v(hn)
  meas tran held90 avg hdiff from=16.2n to=18.4n
  let h0 = $h0
  let held_mv_at_0deg = h0 * 1e3
  let held_mv_at_90deg = held90 * 1e3
  let held_amp_v = sqrt(h0 * h0 + held90 * held90) / 2
  let held_gain = held_amp_v / 0.35
  let lag_deg = atan(-h0 / held90) * 180 / 3.14159265
  let lag_ps = lag_deg / 360 / 6e9 * 1e12
  echo held_mv_at_0deg = $&held_mv_at_0deg
  echo held_mv_at_90deg = $&held_mv_at_90deg
  echo held_amp_v = $&held_amp_v
  echo held_gain = $&held_gain
  echo lag_ps = $&lag_ps

  echo sspd: gain at the lock point, 10 degrees either side of the held zero
  let ph_lo = lag_deg - 10
  let ph_hi = lag_deg + 10
  set phlo = "$&ph_lo"
  set phhi = "$&ph_hi"
  set phmid = "$&lag_deg"
  alterparam phi = $phlo
  reset
  tran 3p 18.6n
  let hdiff = v(hp) - v(hn)
  meas tran heldlo avg hdiff from=16.2n to=18.4n
  set hlo = "$&heldlo"
  alterparam phi = $phhi
  reset
  tran 3p 18.6n
  let hdiff = v(hp) - v(hn)
  meas tran heldhi avg hdiff from=16.2n to=18.4n
  set hhi = "$&heldhi"
  alterparam phi = $phmid
  reset
  tran 3p 18.6n
  let hdiff = v(hp) - v(hn)
  meas tran heldmid avg hdiff from=16.2n to=18.4n
  let hl = $hlo
  let hh = $hhi
  let kpd_v_per_rad = (hh - hl) / (20 * 3.14159265 / 180)
  let held_mv_at_lock = heldmid * 1e3
  echo kpd_v_per_rad = $&kpd_v_per_rad
  echo held_mv_at_lock = $&held_mv_at_lock

  echo sspd: kickback and pedestal with a still input
  alterparam phi = 0
  alterparam amp = 0
  reset
  tran 3p 18.6n
  let kdiff = v(inp) - v(inn)
  let kcm = (v(inp) + v(inn)) / 2
  meas tran kcm_max max kcm from=15.95n to=16.5n
  meas tran kcm_min min kcm from=15.95n to=16.5n
  meas tran kcm_0 find kcm at=15.9n
  meas tran kdiff_pp pp kdiff from=15.95n to=16.5n
  let hcm = (v(hp) + v(hn)) / 2
  let hdiff = v(hp) - v(hn)
  meas tran hcm_hold avg hcm from=16.2n to=18.4n
  meas tran hdiff_hold avg hdiff from=16.2n to=18.4n
  let kick_cm_mv = 1e3 * (abs(kcm_max - kcm_0) + abs(kcm_0 - kcm_min) + abs(abs(kcm_max - kcm_0) - abs(kcm_0 - kcm_min))) / 2
  let kick_diff_mv = kdiff_pp * 1e3
  let pedestal_mv = (hcm_hold - kcm_0) * 1e3
  let held_offset_mv = hdiff_hold * 1e3
  echo kick_cm_mv = $&kick_cm_mv
  echo kick_diff_mv = $&kick_diff_mv
  echo pedestal_mv = $&pedestal_mv
  echo held_offset_mv = $&held_offset_mv

  echo sspd: track bandwidth, small signal while tracking
  ac dec 40 1e8 1e11
  let hm = db(v(xsspd.holdp) - v(xsspd.holdn))
  let hph = cph(v(xsspd.holdp) - v(xsspd.holdn))
  meas ac track_bw when hm=-3.0103
  meas ac gain6 find hm at=6e9
  meas ac ph6 find hph at=6e9
  let track_bw_ghz = track_bw / 1e9
  let ac_gain_6ghz = 10^(gain6 / 20)
  let ac_lag_6ghz_ps = -ph6 / (2 * 3.14159265 * 6e9) * 1e12
  echo track_bw_ghz = $&track_bw_ghz
  echo ac_gain_6ghz = $&ac_gain_6ghz
  echo ac_lag_6ghz_ps = $&ac_lag_6ghz_ps

  echo sspd: switch and hold node alone, buffer resistance removed
  alter rbp = 1m
  alter rbn = 1m
  ac dec 40 1e8 1e12
  let hm = db(v(xsspd.holdp) - v(xsspd.holdn))
  meas ac switch_bw when hm=-3.0103
  let track_bw_switch_ghz = switch_bw / 1e9
  echo track_bw_switch_ghz = $&track_bw_switch_ghz
.endc
.end
