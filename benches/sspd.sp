Sampling detector from cmlbuf B, held amplitude and track bandwidth
.include ../ip/cgm_bias.sp
.include ../ip/cmlbuf.sp
.include ../ip/sspd.sp
.include ../ip/sscp.sp

.param vdd=1.2
.param period=5n
.param edge=25p
.param fvco=6e9
.param phi=0
* The sampling phase phi is referred to the 50 % point of the first smp rising edge at its source.
.param tsample={1n + edge/2}
.param phase0={phi - 360*(fvco*tsample - floor(fvco*tsample))}
.options method=trap

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss vdd ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xrfll ib_fll vss vss rppd w=0.5u l=40u b=0

* tank stand-in: 0.45 V peak about 0.45 V behind the tank's resistance
vtp tanksp vss dc 0.45 sin(0.45 0.45 {fvco} 0 0 {phase0}) ac 0.5
vtn tanksn vss dc 0.45 sin(0.45 -0.45 {fvco} 0 0 {phase0}) ac 0.5 180
rtp tanksp tankp 50
rtn tanksn tankn 50

* reference clocks with 25 ps edges; the pump enable lags smp by one gate
vsmp smpsrc vss pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vsmpb smpbsrc vss pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
ven ensrc vss pulse(0 {vdd} 1.05n {edge} {edge} {period/2-edge} {period})
rsmp smpsrc smp 100
rsmpb smpbsrc smpb 100
ren ensrc en 100

* buffer B and its loads: sampler with dummy and the pump
vddbuf vddb 0 {vdd}
xbuf vddb vss tankp tankn bufp bufn ib_cml cmlbuf
xsspd vdd vss bufp bufn smp smpb hp hn sspd
xsscp vdd vss hp hn en ib_sscp vc sscp
vctrl vcsrc vss 0.5
* The solver stalls at the sampling edge with a source straight on the pump's drains.
rvctrl vc vcsrc 10

* estimated wire loads
cwbufp bufp vss 10f   $ estimated wire load: route from buffer B to the samplers
cwbufn bufn vss 10f   $ estimated wire load: route from buffer B to the samplers

.control
  echo sspd: track bandwidth at the tracking bias
  ac dec 40 1e8 1e11
  let hold = v(xsspd.holdp) - v(xsspd.holdn)
  let out = v(bufp) - v(bufn)
  let hm = db(hold / out)
  meas ac track_bw when hm=-3.0103
  let track_bw_ghz = track_bw / 1e9
  let hb = abs(hold / (v(tankp) - v(tankn)))
  meas ac h_low find hb at=1e8
  let hbn = db(hb / h_low)
  meas ac chain_bw when hbn=-3.0103
  let chain_bw_ghz = chain_bw / 1e9
  echo track_bw_ghz = $&track_bw_ghz
  echo chain_bw_ghz = $&chain_bw_ghz

  * Runs take 50 steps a VCO cycle (3.3 ps). Against 1.5 ps the slope's amplitude moved by 0.1 %
  * and the held amplitude by 0.04 % at tt (hand runs).
  echo sspd: held difference in phase and in quadrature
  alterparam phi = 0
  reset
  tran 2p 16.4n 0 3.333p
  let hdiff = v(hp) - v(hn)
  meas tran held0 avg hdiff from=11.4n to=13.6n
  set h0 = "$&held0"
  alterparam phi = 90
  reset
  save all @n.xbuf.xmtail.nsg13_lv_nmos[vds] @n.xbuf.xmtail.nsg13_lv_nmos[vdss]
  tran 2p 16.4n 0 3.333p
  let hdiff = v(hp) - v(hn)
  meas tran held90 avg hdiff from=11.4n to=13.6n
  let bouta = (v(bufp) - v(bufn)) / 2
  meas tran bmax max bouta from=14n to=16n
  meas tran bmin min bouta from=14n to=16n
  let bcm = (v(bufp) + v(bufn)) / 2
  meas tran bcm_avg avg bcm from=14n to=16n
  meas tran tail_min min v(xbuf.tail) from=14n to=16n
  meas tran ibuf avg i(vddbuf) from=14n to=16n
  * Read the tail units' headroom from the device's own Vds and saturation voltage.
  let tail_margin = @n.xbuf.xmtail.nsg13_lv_nmos[vds] - @n.xbuf.xmtail.nsg13_lv_nmos[vdss]
  meas tran tail_margin_min min tail_margin from=14n to=16n
  meas tran tail_vdsat max @n.xbuf.xmtail.nsg13_lv_nmos[vdss] from=14n to=16n
  let h0 = $h0
  let held_amp_v = sqrt(h0 * h0 + held90 * held90) / 2
  let buffer_amp_v = (bmax - bmin) / 2
  let buffer_cm_v = bcm_avg
  let tail_min_v = tail_min
  let buffer_ma = -ibuf * 1e3
  * The falling zero crossing of the held difference is the lock point.
  let lock_deg = 180 - atan(h0 / held90) * 180 / 3.14159265
  if held90 < 0
    let lock_deg = lock_deg + 180
  end
  echo held_amp_v = $&held_amp_v
  echo buffer_amp_v = $&buffer_amp_v
  echo buffer_cm_v = $&buffer_cm_v
  echo tail_min_v = $&tail_min_v
  echo buffer_ma = $&buffer_ma
  let tail_headroom_mv = tail_margin_min * 1e3
  let tail_vdsat_v = tail_vdsat
  echo tail_vdsat_v = $&tail_vdsat_v
  echo tail_headroom_mv = $&tail_headroom_mv
  echo lock_deg = $&lock_deg

  echo sspd: slope 10 degrees either side of the lock point
  let ph_lo = lock_deg - 10
  let ph_hi = lock_deg + 10
  set phlo = "$&ph_lo"
  set phhi = "$&ph_hi"
  alterparam phi = $phlo
  reset
  tran 2p 14n 0 3.333p
  let hdiff = v(hp) - v(hn)
  meas tran heldlo avg hdiff from=11.4n to=13.6n
  set hlo = "$&heldlo"
  alterparam phi = $phhi
  reset
  tran 2p 14n 0 3.333p
  let hdiff = v(hp) - v(hn)
  meas tran heldhi avg hdiff from=11.4n to=13.6n
  let hl = $hlo
  let kpd_v_per_rad = (hl - heldhi) / (20 * 3.14159265 / 180)
  let kpd_amp_v = kpd_v_per_rad / 2
  let held_mv_at_lock = (hl + heldhi) / 2 * 1e3
  echo kpd_v_per_rad = $&kpd_v_per_rad
  echo kpd_amp_v = $&kpd_amp_v
  echo held_mv_at_lock = $&held_mv_at_lock
  rusage totalcputime
.endc
.end
