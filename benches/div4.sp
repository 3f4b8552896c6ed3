* div4 testbench: output frequencies from a 200 MHz clock
.include ../ip/div4.sp
.param vdd=1.2
.param fclk=200e6
.param tper={1/fclk}

* Supplies, one for the divider alone. The 0.1 ohm series resistors stop a
* time-step failure on a source branch while every divider node is static.
vdd supply 0 {vdd}
rsupply supply vdd 0.1
vdrive drive_supply 0 {vdd}
rdrive drive_supply vdrive 0.1

* clock with 35 ps edges through an inverter like the div23 modulus output
vsrc src 0 pulse(0 {vdd} 0 35p 35p {tper/2-35p} {tper})
rsrc src drive_in 200
xdrive_p1 drive_mid drive_in vdrive vdrive sg13_lv_pmos w=1.6u l=0.13u
xdrive_n1 drive_mid drive_in 0 0 sg13_lv_nmos w=1.6u l=0.13u
xdrive_p2 ck drive_mid vdrive vdrive sg13_lv_pmos w=0.8u l=0.13u
xdrive_n2 ck drive_mid 0 0 sg13_lv_nmos w=0.8u l=0.13u
cwire_ck ck 0 5f

* divider under test
xdut vdd 0 ck clk_wd cnt div4

* loads: logic clock inputs and wire
cload_wd clk_wd 0 8f
cload_cnt cnt 0 8f

.options method=trap
.tran {tper/50} {26*tper}

.control
run

* take the threshold from the supply at this corner
meas tran vnominal find v(vdd) at=1n
let vhalf = vnominal / 2

* measure output periods after the first two cnt cycles
meas tran ck_a when v(ck)=$&vhalf rise=5
meas tran ck_b when v(ck)=$&vhalf rise=25
meas tran wd_a when v(clk_wd)=$&vhalf rise=3
meas tran wd_b when v(clk_wd)=$&vhalf rise=11
meas tran cnt_a when v(cnt)=$&vhalf rise=2
meas tran cnt_b when v(cnt)=$&vhalf rise=6
let f_ck_mhz = 20e-6 / (ck_b - ck_a)
let f_clk_wd_mhz = 8e-6 / (wd_b - wd_a)
let f_cnt_mhz = 4e-6 / (cnt_b - cnt_a)

* supply current and output levels
meas tran idd_avg avg i(vdd) from=$&cnt_a to=$&cnt_b
let idd_div4_ua = -1e6 * idd_avg
meas tran wd_high max v(clk_wd) from=$&cnt_a to=$&cnt_b
meas tran wd_low min v(clk_wd) from=$&cnt_a to=$&cnt_b
meas tran cnt_high max v(cnt) from=$&cnt_a to=$&cnt_b
meas tran cnt_low min v(cnt) from=$&cnt_a to=$&cnt_b
let clk_wd_swing_v = wd_high - wd_low
let cnt_swing_v = cnt_high - cnt_low

echo "f_ck_mhz = $&f_ck_mhz"
echo "f_clk_wd_mhz = $&f_clk_wd_mhz"
echo "f_cnt_mhz = $&f_cnt_mhz"
echo "idd_div4_ua = $&idd_div4_ua"
echo "clk_wd_swing_v = $&clk_wd_swing_v"
echo "cnt_swing_v = $&cnt_swing_v"
rusage time
.endc
.end
