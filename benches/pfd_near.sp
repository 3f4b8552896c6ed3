PFD coincidence flag and reset pulse
.include ../ip/pfd.sp
.include ../ip/fllcp.sp

.param vdd=1.2
.param skew=0
.param period=5n
.param edge=80p
.options method=trap

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference and divider clocks with real edges
vrefsrc refsrc vss pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vdivsrc divsrc vss pulse(0 {vdd} {1n+skew} {edge} {edge} {period/2-edge} {period})
xrefdrv refn refsrc vdd vss sg13g2_inv_2
xdivdrv divn divsrc vdd vss sg13g2_inv_2
xrefdrv2 ref refn vdd vss sg13g2_inv_2
xdivdrv2 div divn vdd vss sg13g2_inv_2

* device under test
xdut vdd vss ref div up dn near pfd

* loads: helper pump and one logic input
vctrl vctrl vss 0.5
ibias vdd ib 10u
xpump vdd vss up dn vdd ref ib vctrl fllcp
xlogic nearload near vdd vss sg13g2_inv_1

.control
  foreach skew -1e-9 -6e-10 -2e-10 0 2e-10 6e-10 1e-9
    echo running skew $skew
    alterparam skew = $skew
    reset
    tran 2p 19n 0 25p
    meas tran vsup avg v(vdd) from=0 to=19n
    * read near over the last two reference cycles, 0.5 if it moved
    meas tran nearmin min v(near) from=9.6n to=19n
    meas tran nearmax max v(near) from=9.6n to=19n
    let flag = 0.5
    if nearmin > vsup / 2
      let flag = 1
    end
    if nearmax < vsup / 2
      let flag = 0
    end
    * name the figure after the skew in ps
    let magnitude = abs($skew) * 1e12
    set tag = p
    if $skew < 0
      set tag = m
    end
    * measure the pulse and the reset delay at zero skew
    if $skew = 0
      set tag = ""
      meas tran uprise when v(up)=vsup/2 rise=3
      meas tran upfall when v(up)=vsup/2 fall=3
      let pulse_ps = (upfall - uprise) * 1e12
      meas tran rstfall when v(xdut.rstn)=vsup/2 fall=3
      meas tran dlyfall when v(xdut.rstb)=vsup/2 fall=3
      let reset_delay_ps = (dlyfall - rstfall) * 1e12
      echo pulse_ps = $&pulse_ps
      echo reset_delay_ps = $&reset_delay_ps
    end
    echo near_$tag$&magnitude = $&flag
  end
  rusage totalcputime
.endc
.end
