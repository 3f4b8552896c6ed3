Sampling detector and pump, large-signal transfer
.include ../ip/sspd.sp
.include ../ip/sscp.sp

.param vdd=1.2
.param period=5n
.param edge=25p
.options method=trap

* supplies and pump bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ib 10u

* buffer outputs at vdd-0.35 with a difference vd, each behind the 250 ohm load
vcm cm vss {vdd-0.35}
vd d vss 0
ep srcp cm d vss 0.5
en srcn cm d vss -0.5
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

* pump alone for its dc curve, inputs straight from the sources
ehp hpd cm d vss 0.5
ehn hnd cm d vss -0.5
vdd2 vdd2 0 {vdd}
xpumpdc vdd2 vss hpd hnd vdd2 ib2 vcd sscp
ibias2 vdd2 ib2 10u
vctrldc vcd vss 0.5

* devices under test, vctrl held by a source
xsspd vdd vss inp inn smp smpb hp hn sspd
xsscp vdd vss hp hn en ib vc sscp
vctrl vc vss 0.5

.control
  echo pdcp_linear: dc transfer of the pump alone
  dc vd -0.4 0.4 0.01
  let iout = i(vctrldc)
  let dv = v(d)
  let gm_dc = (iout[45] - iout[35]) / 0.1
  let i0 = iout[40]
  let err = abs((iout - i0) - gm_dc * dv) / abs(gm_dc * dv + 1e-30)
  let lim = 0
  let k = 1
  while k <= 40
    if err[40 + k] > 0.1
      break
    end
    if err[40 - k] > 0.1
      break
    end
    let lim = k * 0.01
    let k = k + 1
  end
  let gm_dc_us = gm_dc * 1e6
  let offset_dc_mv = -i0 / gm_dc * 1e3
  let ipeak_ua = iout[70] * 1e6
  echo gm_dc_us = $&gm_dc_us
  echo linear_range_dc_v = $&lim
  echo offset_dc_mv = $&offset_dc_mv
  echo iout_at_0p3_ua = $&ipeak_ua

  echo pdcp_linear: off-state output current
  dc vd -0.3 0.3 0.3
  let leak = abs(i(vctrl))
  let off_leak_na = vecmax(leak) * 1e9
  echo off_leak_na = $&off_leak_na
  let pump_ua = -i(vdd2)[1] * 1e6
  echo pump_supply_ua = $&pump_ua

  echo pdcp_linear: charge per reference cycle, transient
  set qlist = ( )
  * Carry the charge in fC plus 100, because compose reads a leading minus as a subtraction.
  foreach dval -0.4 -0.35 -0.3 -0.2 -0.1 -0.05 0 0.05 0.1 0.2 0.3 0.35 0.4
    alter vd dc = $dval
    tran 10p 21n
    meas tran q integ i(vctrl) from=15.9n to=20.9n
    let qshift = q * 1e15 + 100
    set qlist = ( $qlist $&qshift )
    echo pdcp_linear: step at vd $dval done
  end
  compose qshifted values $qlist
  let qv = (qshifted - 100) * 1e-15
  compose dshifted values 99.6 99.65 99.7 99.8 99.9 99.95 100 100.05 100.1 100.2 100.3 100.35 100.4
  let dq = dshifted - 100
  let gm = (qv[7] - qv[5]) / (0.1 * 2.5e-9)
  let q0 = qv[6]
  let errq = abs((qv - q0) - gm * 2.5e-9 * dq) / abs(gm * 2.5e-9 * dq + 1e-40)
  let limq = 0
  let k = 1
  while k <= 6
    if errq[6 + k] > 0.1
      break
    end
    if errq[6 - k] > 0.1
      break
    end
    let limq = abs(dq[6 + k])
    let k = k + 1
  end
  let gm_us = gm * 1e6
  let offset_mv = -q0 / (gm * 2.5e-9) * 1e3
  * Refer the offset to phase with the planned K_PD of 0.7 V/rad.
  let offset_ps = offset_mv * 1e-3 / 0.7 / (2 * 3.14159265 * 6e9) * 1e12
  let e1 = errq[2]
  let e2 = errq[10]
  let err_0p3_pct = 50 * (e1 + e2 + abs(e1 - e2))
  echo gm_us = $&gm_us
  echo linear_range_v = $&limq
  echo lin_err_0p3_pct = $&err_0p3_pct
  echo offset_mv = $&offset_mv
  echo offset_ps = $&offset_ps

  echo pdcp_linear: gain and offset across the output range
  foreach vcmv 200 800
    let vcv = $vcmv / 1000
    alter vctrl dc = $&vcv
    alter vd dc = -0.05
    tran 10p 21n
    meas tran qn integ i(vctrl) from=15.9n to=20.9n
    set qn = "$&qn"
    alter vd dc = 0
    tran 10p 21n
    meas tran qz integ i(vctrl) from=15.9n to=20.9n
    set qz = "$&qz"
    alter vd dc = 0.05
    tran 10p 21n
    meas tran qp integ i(vctrl) from=15.9n to=20.9n
    let gmw = (qp - ($qn)) / (0.1 * 2.5e-9) * 1e6
    let offw = -($qz) / (gmw * 1e-6 * 2.5e-9) * 1e3
    echo gm_us_at_vctrl_mv$vcmv = $&gmw
    echo offset_mv_at_vctrl_mv$vcmv = $&offw
  end
  rusage totalcputime
.endc
.end
