* c2c clock levels and duty cycle from cmlbuf B
.include ../ip/cmlbuf.sp
.include ../ip/sspd.sp
.include ../ip/c2c.sp
.include ../ip/div23.sp

.param vdd=1.2
.param fin=6e9
.param tstep={1/(200*fin)}
.options method=trap

* supplies, the converter on its own supply for its power
vdd vdd 0 {vdd}
vconv vddc 0 {vdd}
vss vss 0 0

* Feed the reference diode with 0.6 V across an rppd of 6 kohm, as the bias block does.
vref vrefsrc 0 0.6
xrref vrefsrc vrefr 0 rppd w=1u l=23.08u b=0
vrefm vrefr 0 0
fref 0 ib vrefm 1
xdiode ib ib 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* tank stand-in: 0.45 V peak about 0.45 V behind 50 ohm and 100 fF
vtp tanksp 0 sin(0.45 0.45 {fin} 0 0 0)
vtn tanksn 0 sin(0.45 0.45 {fin} 0 0 180)
rtp tanksp tankp 50
rtn tanksn tankn 50
ctp tankp 0 100f
ctn tankn 0 100f

* sampling clocks, 200 MHz with 25 ps edges through 50 ohm
vsmp smpsrc 0 pulse(0 {vdd} 1n 25p 25p 2.475n 5n)
vsmpb smpbsrc 0 pulse({vdd} 0 1n 25p 25p 2.475n 5n)
rsmp smpsrc smp 50
rsmpb smpbsrc smpb 50

* buffer B, samplers, converter and the first divider cell
xbuf vdd vss tankp tankn outp outn ib cmlbuf
xsspd vdd vss outp outn smp smpb hp hn sspd
xc2c vddc vss outp outn vddc ck c2c
xdiv vdd vss ck vdd vdd mo o div23

.tran {tstep} 6.5n 0 {tstep}

.control
let f_list = vector(3)
let f_list[0] = 6e9
let f_list[1] = 5.5e9
let f_list[2] = 7e9
let k = 0
while k < 3
  let f = f_list[k]
  alterparam fin = $&f
  reset
  run
  if k = 0
    set sfx = ""
  end
  if k = 1
    set sfx = "_5g5"
  end
  if k = 2
    set sfx = "_7g0"
  end
  meas tran cklo min v(ck) from=1.5n to=6.5n
  meas tran ckhi max v(ck) from=1.5n to=6.5n
  meas tran iconv avg i(vconv) from=1.5n to=6.5n
  let pmw = -iconv * 1.2e3
  echo ck_low_v$sfx = $&cklo
  echo ck_high_v$sfx = $&ckhi
  if k = 0
    echo power_mw = $&pmw
  end
  * duty cycle over whole cycles from 1.5 ns
  linearize v(ck)
  let ncyc = floor(4.8n * f)
  let win = (time ge 1.5n) * (time lt (1.5n + ncyc / f))
  let high = v(ck) gt 0.6
  let duty = 100 * mean(high * win) / mean(win)
  echo ck_duty_pct$sfx = $&duty
  let k = k + 1
end
.endc
.end
