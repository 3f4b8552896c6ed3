* div15 clocked from a real-impedance source, with div4 and the pfd input as loads
.param vdd=1.2
.param fclk=3.9e9
.param tper={1/fclk}

* Supplies, one for the divider alone. The 0.1 ohm series resistors stop a
* time-step failure on a source branch while every divider node is static.
vdd supply 0 {vdd}
rsupply supply vdd 0.1
vdrive drive_supply 0 {vdd}
rdrive drive_supply vdrive 0.1
vload load_supply 0 {vdd}
rload load_supply vload 0.1

* clock with 35 ps edges through an inverter pair as large as c2c's output stage
vsrc src 0 pulse(0 {vdd} 0 35p 35p {tper/2-35p} {tper})
rsrc src drive_in 200
xdrive_p1 drive_mid drive_in vdrive vdrive sg13_lv_pmos w=3u l=0.13u ng=2
xdrive_n1 drive_mid drive_in 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
xdrive_p2 ck drive_mid vdrive vdrive sg13_lv_pmos w=6u l=0.13u ng=3
xdrive_n2 ck drive_mid 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
cwire_ck ck 0 2f

* divider under test
xdut vdd 0 ck o div15

* loads: div4, the pfd flip-flop clock input and the wire
xdiv4 vload 0 o clk_wd cnt div4
xpfd_p pfd_clock o vload vload sg13_lv_pmos w=1.12u l=0.13u
xpfd_n pfd_clock o 0 0 sg13_lv_nmos w=0.74u l=0.13u
cpfd pfd_clock 0 2f
cwire o 0 5f

* Shunt every node with 10 Mohm, so that the dynamic nodes have a path to ground at the
* operating point.
.options method=trap rshunt=1e7
.tran {tper/50} {150*tper}

.control
run
linearize v(drive_in) v(vdd) v(o) i(vdd)
wrdata div15.txt v(drive_in) v(vdd) v(o) i(vdd)
rusage totalcputime
.endc
.end
