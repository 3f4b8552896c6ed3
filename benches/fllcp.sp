Helper pump currents, leakage and the enable latch
.include ../ip/cgm_bias.sp
.include ../ip/fllcp.sp

.param vdd=1.2
.options method=trap

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vddidle vddidle 0 {vdd}

* one bias block for each pump, its sscp line loaded as the main pump loads it
xbup vdd vss vdd ib_sscp_up ibup ib_cml_up vref_up vvar_up vbn_up cgm_bias
xrsscpup ib_sscp_up vss vss rppd w=0.5u l=40u b=0
xbdn vdd vss vdd ib_sscp_dn ibdn ib_cml_dn vref_dn vvar_dn vbn_dn cgm_bias
xrsscpdn ib_sscp_dn vss vss rppd w=0.5u l=40u b=0
xbofu vdd vss vdd ib_sscp_ofu ibofu ib_cml_ofu vref_ofu vvar_ofu vbn_ofu cgm_bias
xrsscpofu ib_sscp_ofu vss vss rppd w=0.5u l=40u b=0
xbofd vdd vss vdd ib_sscp_ofd ibofd ib_cml_ofd vref_ofd vvar_ofd vbn_ofd cgm_bias
xrsscpofd ib_sscp_ofd vss vss rppd w=0.5u l=40u b=0
xbidle vdd vss vdd ib_sscp_idle ibidle ib_cml_idle vref_idle vvar_idle vbn_idle cgm_bias
xrsscpidle ib_sscp_idle vss vss rppd w=0.5u l=40u b=0
xblatch vdd vss vdd ib_sscp_latch iblatch ib_cml_latch vref_latch vvar_latch vbn_latch cgm_bias
xrsscplatch ib_sscp_latch vss vss rppd w=0.5u l=40u b=0

* loop filter node held by one source, one ammeter per pump
vctrl vc vss 0.5
vmup vc vcup 0
vmdn vcdn vc 0
vmofu vc vcofu 0
vmofd vc vcofd 0
vmidle vc vcidle 0
vmlatch vc vclatch 0

* pumps held in up, in down, disabled in each state, and idle on its own supply
* The reference is held low, so each enable latch is open.
xup vdd vss vdd vss vdd vss ibup vcup fllcp
xdn vdd vss vss vdd vdd vss ibdn vcdn fllcp
xoffup vdd vss vdd vss vss vss ibofu vcofu fllcp
xoffdn vdd vss vss vdd vss vss ibofd vcofd fllcp
xidle vddidle vss vss vss vdd vss ibidle vcidle fllcp

* A pump held in up with a 200 MHz reference and an enable that rises and falls while the
* reference is high. Both changes must wait for the reference to fall. The pump's bias lines
* take tens of ns to charge after an enable, so the enable stays high for 50 ns.
vrefclk refsrc vss pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rrefclk refsrc refclk 100
venclk ensrc vss pwl(0 0 1.5n 0 1.55n {vdd} 51.5n {vdd} 51.55n 0)
renclk ensrc enclk 100
xlatch vdd vss vdd vss enclk refclk iblatch vclatch fllcp

.control
  echo fllcp: sweeping vctrl over 0.3 0.5 0.7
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

  echo fllcp: enable latch against the reference
  tran 5p 58n 0 20p
  let ilatch = -i(vmlatch) * 1e6
  meas tran early avg ilatch from=1.7n to=3.4n
  meas tran running avg ilatch from=45n to=51.4n
  meas tran held avg ilatch from=51.7n to=53.3n
  meas tran after avg ilatch from=55n to=58n
  let half = running / 2
  meas tran t_off when ilatch=half fall=last
  let latch_early_ua = early
  let latch_on_ua = running
  let latch_held_ua = held
  let latch_off_ua = after
  let latch_off_delay_ns = (t_off - 51.5e-9) * 1e9
  echo latch_early_ua = $&latch_early_ua
  echo latch_on_ua = $&latch_on_ua
  echo latch_held_ua = $&latch_held_ua
  echo latch_off_ua = $&latch_off_ua
  echo latch_off_delay_ns = $&latch_off_delay_ns
  rusage totalcputime
.endc
.end
