Helper pump at handover, en_fll cleared on a clk_ctl edge with a PFD pulse in flight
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

* supplies and the sampler's input level
vdd vdd 0 {vdd}
vss vss 0 0
vsampler samp vss 0.8

* reference from 50 ohm with 100 ps edges, and the divider output 0.3 ns behind it
vrefsrc refsrc vss pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref refsrc ref 50
vdivsrc divsrc vss pulse(0 {vdd} {1n+lag} {edge} {edge} {period/2-edge} {period})
xdivdrv1 divn divsrc vdd vss sg13g2_inv_2
xdivdrv2 div divn vdd vss sg13g2_inv_2

* the sequencer's flip-flop clears en_fll at the first clk_ctl edge after 13 ns; its reset holds
* en_fll high from the operating point, so the pump's bias lines have settled by then
vstate stated vss pwl(0 0 13n 0 13.1n {vdd})
vstaterst staterst vss pwl(0 0 0.5n 0 0.6n {vdd})
xstate stateq state clk_ctl stated staterst vdd vss sg13g2_dfrbp_1

* vctrl at the lock level
vctrl vc vss 0.5
vm vc vcpump 0

xchain vdd vss samp ref div state vdd clk_ctl vcpump fllcp_chain

.control
  echo fllcp_handover: en_fll cleared on a clk_ctl edge after 13 ns
  tran 5p 36n 0 20p
  let ipump = -i(vm)

  * charge of the reference period whose edge clears en_fll, against the period before and after
  meas tran t_state when v(state)=0.6 fall=1
  let edge_at = 1n + floor((t_state - 1n) / 5n) * 5n
  let w0 = edge_at - 6n
  let w1 = edge_at - 1n
  let w2 = edge_at + 4n
  let w3 = edge_at + 9n
  meas tran q_before integ ipump from=$&w0 to=$&w1
  meas tran q_cleared integ ipump from=$&w1 to=$&w2
  meas tran q_after integ ipump from=$&w2 to=$&w3
  let handover_ratio = q_cleared / q_before
  let after_fc = q_after * 1e15
  let before_fc = q_before * 1e15

  * UP still high when en_fll falls: a positive figure is a pulse in flight
  meas tran t_enable when v(xchain.en_fll)=0.6 fall=1
  meas tran t_up when v(xchain.up)=0.6 fall=1 td=$&edge_at
  let in_flight_ps = (t_up - t_enable) * 1e12
  echo handover_before_fc = $&before_fc
  echo handover_in_flight_ps = $&in_flight_ps
  echo handover_ratio = $&handover_ratio
  echo handover_after_fc = $&after_fc
  rusage totalcputime
.endc
.end
