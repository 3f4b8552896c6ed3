* div30 testbench: divide ratio and supply current
.include ../ip/div2.sp
.include ../ip/div23.sp
.include ../ip/div30.sp
.include ../ip/div4.sp
.param vdd=1.2
.param fclk=7e9
.param tper={1/fclk}

* Supplies, one for the divider alone. The 0.1 ohm series resistors stop a
* time-step failure on a source branch while every divider node is static.
vdd supply 0 {vdd}
rsupply supply vdd 0.1
vdrive drive_supply 0 {vdd}
rdrive drive_supply vdrive 0.1
vload load_supply 0 {vdd}
rload load_supply vload 0.1

* clock with 35 ps edges through an inverter pair like the c2c output
vsrc src 0 pulse(0 {vdd} 0 35p 35p {tper/2-35p} {tper})
rsrc src drive_in 200
xdrive_p1 drive_mid drive_in vdrive vdrive sg13_lv_pmos w=2.24u l=0.13u ng=2
xdrive_n1 drive_mid drive_in 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2
xdrive_p2 ck drive_mid vdrive vdrive sg13_lv_pmos w=4.48u l=0.13u ng=4
xdrive_n2 ck drive_mid 0 0 sg13_lv_nmos w=2.96u l=0.13u ng=4

* divider under test
xdut vdd 0 ck o div30

* loads: div4, the pfd flip-flop clock input and the wire
xdiv4 vload 0 o clk_wd cnt div4
xpfd_p pfd_clock o vload vload sg13_lv_pmos w=1.12u l=0.13u
xpfd_n pfd_clock o 0 0 sg13_lv_nmos w=0.74u l=0.13u
cpfd pfd_clock 0 2f
cwire o 0 5f

.options method=trap
.tran {tper/50} {190*tper}

.control
run

* take thresholds from the supply at this corner
meas tran vnominal find v(vdd) at=1n
let vhalf = vnominal / 2
let vlow = vnominal / 10
let vhigh = vnominal * 0.9

* measure the input period and three output periods after start-up
meas tran ck_a when v(ck)=$&vhalf rise=20
meas tran ck_b when v(ck)=$&vhalf rise=80
let tin = (ck_b - ck_a) / 60
meas tran t_first when v(o)=$&vhalf rise=2
meas tran t_second when v(o)=$&vhalf rise=3
meas tran t_third when v(o)=$&vhalf rise=4
meas tran t_last when v(o)=$&vhalf rise=5
let fclk_ghz = 1e-9 / tin
let div_ratio = (t_last - t_first) / tin / 3
let ratio_one = (t_second - t_first) / tin
let ratio_two = (t_third - t_second) / tin
let ratio_three = (t_last - t_third) / tin
let div_ratio_min = min(vecmin(ratio_one), min(vecmin(ratio_two), vecmin(ratio_three)))
let div_ratio_max = max(vecmax(ratio_one), max(vecmax(ratio_two), vecmax(ratio_three)))

* supply current and output levels over the same periods
meas tran idd_avg avg i(vdd) from=$&t_first to=$&t_last
meas tran vsupply avg v(vdd) from=$&t_first to=$&t_last
let idd_ua = -1e6 * idd_avg
let power_mw = -1e3 * idd_avg * vsupply
meas tran o_high max v(o) from=$&t_first to=$&t_last
meas tran o_low min v(o) from=$&t_first to=$&t_last
let o_high_v = o_high
let o_low_v = o_low
meas tran o_rise_time trig v(o) val=$&vlow rise=3 targ v(o) val=$&vhigh rise=3
meas tran ck_rise_time trig v(ck) val=$&vlow rise=40 targ v(ck) val=$&vhigh rise=40
let o_rise_ps = 1e12 * o_rise_time
let ck_rise_ps = 1e12 * ck_rise_time

echo "fclk_ghz = $&fclk_ghz"
echo "div_ratio = $&div_ratio"
echo "div_ratio_min = $&div_ratio_min"
echo "div_ratio_max = $&div_ratio_max"
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
echo "o_high_v = $&o_high_v"
echo "o_low_v = $&o_low_v"
echo "o_rise_ps = $&o_rise_ps"
echo "ck_rise_ps = $&ck_rise_ps"
rusage time
.endc
.end
