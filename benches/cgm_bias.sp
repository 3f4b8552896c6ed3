cgm_bias testbench
.param vdd=1.2
.include ../ip/cgm_bias.sp
.options method=trap

* ramp the supply over 1 us, with 10 mV of 1 MHz ripple from 25 to 30 us
vsup vdd_ramp 0 pwl(0 0 1u {vdd})
bripple vdd vdd_ramp v = (time > 25u && time < 30u) ? 0.01*sin(6.2832e6*(time - 25u)) : 0

* enable follows the supply, drops at 30 us and returns at 46 us
ven en_source 0 pwl(0 0 1u {vdd} 30u {vdd} 30.2u 0 46u 0 46.2u {vdd})
ren en_source en 1k

xdut vdd 0 en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias

* load the pump currents with their receiving diodes
vsscp ib_sscp sscp_diode 0
xsscp sscp_diode sscp_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1
vfll ib_fll fll_diode 0
xfll fll_diode fll_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1

* load ib_cml with sixty tail units at 0.6 V, one of them measured
vtails tails 0 0.6
xtails tails ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=59
vunit unit 0 0.6
xunit unit ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* load vref: filter preset divider, regulator input filter at start-up, gates and wires
rpreset vref 0 600k
rldo vref ldo_filter 21k
cldo ldo_filter 0 15p
cvref vref 0 1p

* load vbn with the core's two NMOS gate resistors into their coupling capacitors
rvbn vbn vbn_gates 2.5k
cvbn vbn_gates 0 2p

* load vvar with the eight varactor gate resistors into their coupling capacitors
rvar vvar var_gates 9.6k
cvar var_gates 0 1.5p

.control
tran 5n 60u
meas tran vref_on find v(vref) at=25u
meas tran isup find i(vsup) at=25u
meas tran isscp find i(vsscp) at=25u
meas tran ifll find i(vfll) at=25u
meas tran iunit find i(vunit) at=25u
meas tran vcml find v(ib_cml) at=25u
meas tran ioff find i(vsup) at=44u
meas tran vref_off find v(vref) at=44u
meas tran vvar_on find v(vvar) at=25u
meas tran vvar_ripple pp v(vvar) from=27u to=30u
meas tran iunit_off find i(vunit) at=44u

* find the last time vref sits outside 1 % of its final value
let outside = (abs(v(vref) - vref_on) gt 0.01*vref_on) * (time lt 30u)
let t_settle = vecmax(outside * time)
meas tran vref_again find v(vref) at=59u
meas tran vref_peak max v(vref) from=1u to=30u
let outside_again = (abs(v(vref) - vref_on) gt 0.01*vref_on) * (time gt 46u)
let t_again = vecmax(outside_again * time) - 46u

let i_sscp_ua = isscp*1e6
let i_fll_ua = ifll*1e6
let i_cml_unit_ua = -iunit*1e6
let i_supply_ua = -isup*1e6
let t_vref_settle_us = t_settle*1e6
let t_enable_settle_us = t_again*1e6
let i_off_ua = -ioff*1e6
let i_cml_unit_off_ua = -iunit_off*1e6
let vvar_rejection_db = 20*log10(0.02/vvar_ripple)
meas tran vbn_on find v(vbn) at=25u
let vbn_outside = (abs(v(vbn) - vbn_on) gt 0.01*vbn_on) * (time gt 46u)
let t_vbn_again = vecmax(vbn_outside * time) - 46u
let t_vbn_settle_us = t_vbn_again*1e6
echo "vref = $&vref_on"
echo "i_sscp_ua = $&i_sscp_ua"
echo "i_fll_ua = $&i_fll_ua"
echo "i_cml_unit_ua = $&i_cml_unit_ua"
echo "v_ib_cml = $&vcml"
echo "i_supply_ua = $&i_supply_ua"
echo "t_vref_settle_us = $&t_vref_settle_us"
echo "vref_peak = $&vref_peak"
echo "vref_restart = $&vref_again"
echo "t_enable_settle_us = $&t_enable_settle_us"
echo "i_off_ua = $&i_off_ua"
echo "vref_off = $&vref_off"
echo "i_cml_unit_off_ua = $&i_cml_unit_off_ua"
echo "vvar = $&vvar_on"
echo "vvar_rejection_db = $&vvar_rejection_db"
echo "vbn = $&vbn_on"
echo "t_vbn_settle_us = $&t_vbn_settle_us"
rusage totcputime
.endc
.end
