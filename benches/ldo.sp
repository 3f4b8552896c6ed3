ldo testbench
.param vdd=1.2 iload=3.025m
.include ../ip/ldo.sp
.options method=trap

* drive the supply, ac 1 for the ripple rejection
vsup vdd 0 dc {vdd} ac 1

* drive vref, ac 1 only for the loop gain
vref vref 0 dc 0.6 ac 0

* raise enable at 1 us and drop it at 11 us
ven en_source 0 dc {vdd} pwl(0 0 1u 0 1.1u {vdd} 11u {vdd} 11.1u 0)
ren en_source en 1k

xdut vdd 0 vref en vddvco ldo_ok ldo

* load like the oscillator: a sink that fades out below 0.1 V, with 2 kohm
bload vddvco 0 i={iload}*tanh(max(v(vddvco),0)/0.05)
rload vddvco 0 2k
istep vddvco 0 dc 0 pwl(0 0 8u 0 8.002u 0.1m 9u 0.1m 9.002u 0)

* force vddvco for the threshold search only; 1 Tohm keeps it out elsewhere
vforce force 0 dc 0.95
rforce vddvco force 1e12

* load ldo_ok with a logic input
cok ldo_ok 0 5f

.control
* measure the output and own current at 3.5 mA
op
let vout = v(vddvco)
let vddnom = v(vdd)
let iq = (-i(vsup) - 3.025e-3 - v(vddvco)/2000)*1e6
let vok = v(ldo_ok)
set s_vout = "$&vout"
set s_vddnom = "$&vddnom"
set s_iq = "$&iq"
set s_vok = "$&vok"

* step the load from 0.5 to 4 mA
alterparam iload=0.025m
reset
op
let vl = v(vddvco)
set s_vlight = "$&vl"
alterparam iload=3.525m
reset
op
let vh = v(vddvco)
set s_vheavy = "$&vh"
alterparam iload=3.025m
reset

* lower the supply to 1.12 V and find the dropout point
alter vsup dc=1.12
op
let v112 = v(vddvco)
set s_v112 = "$&v112"
dc vsup 1.3 0.8 -0.002
let target = 0.99*$s_vout
meas dc vdd_drop when v(vddvco)=target fall=1
let drop = (vdd_drop - target)*1e3
set s_vdrop = "$&vdd_drop"
set s_drop = "$&drop"

* force vddvco down to find the ldo_ok threshold
alter vsup dc=$s_vddnom
alter rforce 0.01
dc vforce 1.0 0.7 -0.5m
let okhalf = $s_vddnom/2
meas dc vout_ok_falls find v(vddvco) when v(ldo_ok)=okhalf fall=1
set s_okth = "$&vout_ok_falls"
alter rforce 1e12

* measure ripple rejection at 1.12 V and at the nominal supply
alter vsup dc=1.12
ac dec 10 100k 100meg
let rej = -db(v(vddvco))
meas ac psrr1m find rej at=1e6
meas ac psrr_worst min rej
set s_psrr = "$&psrr1m"
set s_psrrmin = "$&psrr_worst"
alter vsup dc=$s_vddnom
ac dec 10 100k 100meg
let rej = -db(v(vddvco))
meas ac psrr1m_nom find rej at=1e6
set s_psrrnom = "$&psrr1m_nom"

* read the loop gain across the amplifier inputs at 0.5, 3.5 and 4 mA
* With vref driven, the feedback node over the difference of the two amplifier inputs is the loop gain, because the amplifier responds only to that difference.
foreach load 0.025m 3.025m 3.525m
  alterparam iload=$load
  reset
  alter vsup ac=0
  alter vref ac=1
  ac dec 20 10k 1g
  let loop = v(xdut.feedback)/(v(xdut.vref_f)-v(xdut.feedback))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac ugb when loopdb=0 fall=last
  meas ac ph_ugb find loopph when loopdb=0 fall=last
  meas ac t1m find loopdb at=1e6
  let pm = 180 + ph_ugb
  let ugb_mhz = ugb/1e6
  echo "loop at $load plus 2 kohm: ugb $&ugb_mhz MHz, phase margin $&pm"
  set s_pm_{$load} = "$&pm"
  set s_ugb_{$load} = "$&ugb_mhz"
  set s_t1m_{$load} = "$&t1m"
end
alterparam iload=3.025m
reset

* measure the output noise at 3.5 mA
alter vref ac=1
noise v(vddvco) vref dec 10 100k 100meg
setplot
setplot previous
let nv = onoise_spectrum*1e9
let band = nv[10,20]
let n1 = nv[10]
let n10 = nv[20]
set s_n1 = "$&n1"
set s_n10 = "$&n10"
let nmax = vecmax(band)
set s_nmax = "$&nmax"

* enable, step the load, disable
tran 1n 14u 0 2n
meas tran ok_while_off find v(ldo_ok) at=0.9u
meas tran i_off_start find i(vsup) at=0.9u
meas tran t_ok when v(ldo_ok)=0.6 rise=1
meas tran vout_at_ok find v(vddvco) when v(ldo_ok)=0.6 rise=1
meas tran ok_on find v(ldo_ok) at=7.5u
meas tran v_peak max v(vddvco) from=1u to=7.5u
meas tran v_before find v(vddvco) at=7.9u
meas tran v_dip min v(vddvco) from=8u to=8.5u
meas tran v_after find v(vddvco) at=8.95u
meas tran ok_after_off find v(ldo_ok) at=13.5u
meas tran i_off find i(vsup) at=13.5u
let t_ok_us = (t_ok - 1u)*1e6
let dip = (v_before - v_dip)*1e3
let away = (abs(v(vddvco) - v_after) gt 0.1*(v_before - v_dip)) * (time gt 8u) * (time lt 9u)
let settle_ns = (vecmax(away*time) - 8u)*1e9
let settled = (v_before - v_after)*1e3
let ioff = -i_off*1e6
let loadreg = ($s_vlight - $s_vheavy)*1e3

echo "vout = $s_vout"
echo "i_quiescent_ua = $s_iq"
echo "vout_0p5ma = $s_vlight"
echo "vout_4ma = $s_vheavy"
echo "load_regulation_mv = $&loadreg"
echo "vout_vdd_1v12 = $s_v112"
echo "vdd_at_dropout = $s_vdrop"
echo "dropout_mv = $s_drop"
echo "psrr_db = $s_psrr"
echo "psrr_db_nominal_vdd = $s_psrrnom"
echo "psrr_db_worst_below_100mhz = $s_psrrmin"
echo "noise_1mhz_nv = $s_n1"
echo "noise_10mhz_nv = $s_n10"
echo "noise_max_1_10mhz_nv = $s_nmax"
echo "pm_deg_0p5ma = $s_pm_0.025m"
echo "pm_deg_3p5ma = $s_pm_3.025m"
echo "pm_deg_4ma = $s_pm_3.525m"
echo "ugb_mhz_3p5ma = $s_ugb_3.025m"
echo "loop_gain_1mhz_db = $s_t1m_3.025m"
echo "ldo_ok_high = $s_vok"
echo "ldo_ok_while_disabled = $&ok_while_off"
echo "ldo_ok_after_disable = $&ok_after_off"
echo "ldo_ok_on_transient = $&ok_on"
echo "t_ldo_ok_us = $&t_ok_us"
echo "vout_when_ldo_ok_rises = $&vout_at_ok"
echo "ldo_ok_threshold_v = $s_okth"
echo "vout_startup_peak = $&v_peak"
echo "step_dip_mv = $&dip"
echo "step_settle_ns = $&settle_ns"
echo "step_settled_error_mv = $&settled"
echo "i_off_ua = $&ioff"
rusage totcputime
.endc
.end
