* cmlbuf B amplitude, common mode, current and tank load
.include ../ip/cgm_bias.sp
.include ../ip/cmlbuf.sp
.include ../ip/sspd.sp

.param vdd=1.2
.param fin=6e9
.param tstep={1/(50*fin)}
.options method=trap

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias block on its own supply, so that supply_ma is the buffer's
vbias vddbias 0 {vdd}
xbias vddbias vss vddbias ib_sscp ib_fll ib vref vvar vbn cgm_bias
xrsscp ib_sscp vss vss rppd w=0.5u l=40u b=0
xrfll ib_fll vss vss rppd w=0.5u l=40u b=0

* tank stand-in: 0.45 V peak about 0.45 V behind 50 ohm and 100 fF
vtp tanksp 0 sin(0.45 0.45 {fin} 0 0 0)
vtn tanksn 0 sin(0.45 0.45 {fin} 0 0 180)
rtp tanksp tankp 50
rtn tanksn tankn 50
ctp tankp 0 100f
ctn tankn 0 100f
vinp tankp inp 0
vinn tankn inn 0

* sampling clocks, 200 MHz with 25 ps edges through 50 ohm
vsmp smpsrc 0 pulse(0 {vdd} 1n 25p 25p 2.475n 5n)
vsmpb smpbsrc 0 pulse({vdd} 0 1n 25p 25p 2.475n 5n)
rsmp smpsrc smp 50
rsmpb smpbsrc smpb 50

* buffer B with the samplers
xbuf vdd vss inp inn outp outn ib cmlbuf
xsspd vdd vss outp outn smp smpb hp hn sspd

* estimated wire loads
cwoutp outp vss 10f   $ estimated wire load: route from buffer B to the samplers
cwoutn outn vss 10f   $ estimated wire load: route from buffer B to the samplers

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
  meas tran ptop max v(outp) from=1.5n to=6.5n
  meas tran pbot min v(outp) from=1.5n to=6.5n
  meas tran ntop max v(outn) from=1.5n to=6.5n
  meas tran nbot min v(outn) from=1.5n to=6.5n
  meas tran pavg avg v(outp) from=1.5n to=6.5n
  meas tran navg avg v(outn) from=1.5n to=6.5n
  meas tran isup avg i(vdd) from=1.5n to=6.5n
  let amp = (ptop - pbot + ntop - nbot) / 4
  let cm = (pavg + navg) / 2
  let ima = -isup * 1e3
  if k = 0
    echo amplitude_v = $&amp
    echo common_mode_v = $&cm
    echo supply_ma = $&ima
    * input capacitance from the fundamental of the tank-side current over 30 cycles
    linearize v(inp) i(vinp)
    let w = 2 * pi * f
    let win = time ge 1.5n
    let nwin = mean(win)
    let vc = mean(v(inp) * cos(w * time) * win) / nwin
    let vs = mean(v(inp) * sin(w * time) * win) / nwin
    let ic = mean(i(vinp) * cos(w * time) * win) / nwin
    let is = mean(i(vinp) * sin(w * time) * win) / nwin
    let cin_ff = 1e15 * (ic * vs - is * vc) / (vc * vc + vs * vs) / w
    echo input_cap_ff = $&cin_ff
  end
  if k = 1
    echo amplitude_v_5g5 = $&amp
  end
  if k = 2
    echo amplitude_v_7g0 = $&amp
  end
  let k = k + 1
end
.endc
.end
