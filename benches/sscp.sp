Pump transconductance with the held difference at DC
.include ../ip/cgm_bias.sp
.include ../ip/sscp.sp

* Near a zero difference the hold caps sat at 0.785, 0.75 and 0.80 V at tt, slow and fast in the
* sampler and pump bench.
.param vdd=1.2 vcm=0.78 diff=0
.options method=trap

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss vdd ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xrfll ib_fll vss vss rppd w=0.5u l=40u b=0

* held difference about the hold caps' common mode, pump enabled
vhp hp 0 {vcm + diff/2}
vhn hn 0 {vcm - diff/2}
xsscp vdd vss hp hn vdd ib_sscp vc sscp

* vctrl held at the lock level; i(vctrl) is the current the pump drives into vctrl
vctrl vcsrc vss 0.5
rvctrl vc vcsrc 10

.control
  echo sscp: current into vctrl against the held difference
  alterparam diff=-0.05
  reset
  op
  let ilow = i(vctrl)
  set ilow = $&ilow
  alterparam diff=0
  reset
  op
  let izero = i(vctrl)
  set izero = $&izero
  alterparam diff=0.05
  reset
  op
  let ihigh = i(vctrl)
  set ihigh = $&ihigh
  let gm_dc_us = (($ihigh) - ($ilow)) / 0.1 * 1e6
  let offset_mv = 0 - ($izero) / (gm_dc_us * 1e-6) * 1e3
  echo gm_dc_us = $&gm_dc_us
  echo offset_dc_mv = $&offset_mv
.endc
.end
