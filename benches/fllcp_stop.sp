Helper pump after the reference stops high and low
.include ../ip/cgm_bias.sp
.include ../ip/refbuf.sp
.include ../ip/sspd.sp
.include ../ip/pfd.sp
.include ../ip/fllcp.sp
.include fllcp_chain.sp

.param vdd=1.2
.param period=5n
.param edge=100p
.param lag=0.3n
.options method=trap

* start each pump's enable latch enabled and open, as the reference is low at the start; without
* these the operating point did not converge at ss and -20 C
.nodeset v(xhigh.xfll.latch)={vdd} v(xhigh.xfll.enb)=0 v(xhigh.xfll.enl)={vdd} v(xhigh.xfll.open)={vdd} v(xhigh.xfll.shut)=0
.nodeset v(xlow.xfll.latch)={vdd} v(xlow.xfll.enb)=0 v(xlow.xfll.enl)={vdd} v(xlow.xfll.open)={vdd} v(xlow.xfll.shut)=0

* supplies and the sampler's input level
vdd vdd 0 {vdd}
vss vss 0 0
vsampler samp vss 0.8

* reference from 50 ohm with 100 ps edges, two periods, then stopped high after the rise at 6 ns
* or low after the fall at 8.5 ns
vrefhigh refhighsrc vss pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd})
rrefhigh refhighsrc refhigh 50
vreflow reflowsrc vss pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 8.5n {vdd} 8.6n 0)
rreflow reflowsrc reflow 50

* divider output still running at 200 MHz, lagging the reference, through two logic inverters
vdivsrc divsrc vss pulse(0 {vdd} {1n+lag} {edge} {edge} {period/2-edge} {period})
xdivdrv1 divn divsrc vdd vss sg13g2_inv_2
xdivdrv2 div divn vdd vss sg13g2_inv_2

* ref_lost rises 13 periods after the last rising reference edge and clears en_fll at once
vlost lost_n vss pwl(0 {vdd} 71n {vdd} 71.1n 0)

* logic clock loads
xclkhigh qhigh qnhigh clkhigh qnhigh vdd vdd vss sg13g2_dfrbp_1
xclklow qlow qnlow clklow qnlow vdd vdd vss sg13g2_dfrbp_1

* vctrl at the lock level, one ammeter a chain
vctrl vc vss 0.5
vmhigh vc vchigh 0
vmlow vc vclow 0

xhigh vdd vss samp refhigh div vdd lost_n clkhigh vchigh fllcp_chain
xlow vdd vss samp reflow div vdd lost_n clklow vclow fllcp_chain

.control
  echo fllcp_stop: reference stopped high and low, en_fll cleared at 71 ns
  tran 5p 126n 0 20p

  * current into vctrl, positive when the pump sources
  let ihigh = -i(vmhigh)
  let ilow = -i(vmlow)

  * DN held by the PFD before en_fll falls, and the pump from 50 ns after it
  meas tran high_on avg ihigh from=46n to=71n
  meas tran low_on avg ilow from=46n to=71n
  meas tran high_off avg ihigh from=121n to=126n
  meas tran low_off avg ilow from=121n to=126n
  let high_sink_ua = high_on * 1e6
  let low_sink_ua = low_on * 1e6
  let stop_high_pa = high_off * 1e12
  let stop_low_pa = low_off * 1e12
  echo stop_high_sink_ua = $&high_sink_ua
  echo stop_low_sink_ua = $&low_sink_ua
  echo stop_high_pa = $&stop_high_pa
  echo stop_low_pa = $&stop_low_pa

  * time from the last rising reference edge at the pump to the latch opening
  meas tran t_rise when v(xhigh.ref_pfd)=0.6 rise=2
  meas tran t_open when v(xhigh.xfll.open)=0.6 rise=1 td=$&t_rise
  let open_ns = (t_open - t_rise) * 1e9
  echo latch_open_ns = $&open_ns
  rusage totalcputime
.endc
.end
