Helper pump currents and leakage
.include ../ip/fllcp.sp

.param vdd=1.2
.options method=trap

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibup vdd ibup 10u
ibdn vdd ibdn 10u
ibofu vdd ibofu 10u
ibofd vdd ibofd 10u
ibidle vdd ibidle 10u
vddidle vddidle 0 {vdd}

* loop filter node held by one source, one ammeter per pump
vctrl vc vss 0.5
vmup vc vcup 0
vmdn vcdn vc 0
vmofu vc vcofu 0
vmofd vc vcofd 0
vmidle vc vcidle 0

* pumps held in up, in down, disabled in each state, and idle on its own supply
xup vdd vss vdd vss vdd ibup vcup fllcp
xdn vdd vss vss vdd vdd ibdn vcdn fllcp
xoffup vdd vss vdd vss vss ibofu vcofu fllcp
xoffdn vdd vss vss vdd vss ibofd vcofd fllcp
xidle vddidle vss vss vss vdd ibidle vcidle fllcp

.control
  echo sweeping vctrl over 0.3 0.5 0.7
  dc vctrl 0.3 0.7 0.2
  let iup = -i(vmup)
  let idn = -i(vmdn)
  let mis = 200 * abs(iup - idn) / (iup + idn)
  let leak = abs(i(vmofu)) + abs(i(vmofd))
  let iup_300 = iup[0] * 1e6
  let iup_500 = iup[1] * 1e6
  let iup_700 = iup[2] * 1e6
  let idn_300 = idn[0] * 1e6
  let idn_500 = idn[1] * 1e6
  let idn_700 = idn[2] * 1e6
  let mismatch_pct = vecmax(mis)
  let leak_na = vecmax(leak) * 1e9
  let supply = -i(vddidle)
  let idle_ua = supply[1] * 1e6
  echo iup_300_ua = $&iup_300
  echo iup_500_ua = $&iup_500
  echo iup_700_ua = $&iup_700
  echo idn_300_ua = $&idn_300
  echo idn_500_ua = $&idn_500
  echo idn_700_ua = $&idn_700
  echo mismatch_pct = $&mismatch_pct
  echo leak_na = $&leak_na
  echo idle_ua = $&idle_ua
.endc
.end
