Divide-by-30 through c2c from cmlbuf B
.include ../ip/div30.sp
.param vdd=1.2 fclk=6e9 tstep={1/(fclk*50)}

* supplies and enables
vdd vdd 0 {vdd}
ven en 0 {vdd}
vdiv_on en_div 0 pwl(0 0 0.2n 0 0.25n {vdd})

* tank stand-in: 0.45 V peak about 0.45 V behind the tank's resistance
vp tank_srcp 0 sin(0.45 0.45 {fclk} 0 0 180)
vn tank_srcn 0 sin(0.45 0.45 {fclk} 0 0 0)
rp tank_srcp tankp 50
rn tank_srcn tankn 50

* sampling clocks with real edges
vsmp smp_src 0 pulse(0 {vdd} 1n 25p 25p 2.475n 5n)
rsmp smp_src smp 50
vsmpb smpb_src 0 pulse({vdd} 0 1n 25p 25p 2.475n 5n)
rsmpb smpb_src smpb 50

* buffer, sampler and dummy, converter, divider and its loads
xbias vdd 0 en ib_sscp ib_fll ib_cml vref cgm_bias
xbufb vdd 0 tankp tankn bufp bufn ib_cml cmlbuf
xsspd vdd 0 bufp bufn smp smpb hp hn sspd
xc2c vdd 0 bufp bufn en_div ck c2c
xdiv vdd 0 ck o div30
xdiv4 vdd 0 o clk_wd cnt div4
xpfd_ref vdd 0 smp o up dn near pfd
rib_sscp ib_sscp 0 50k
rib_fll ib_fll 0 50k

.options method=trap
.tran {tstep} 30n 0 {tstep}
.meas tran periods trig v(o) val={vdd/2} rise=2 targ v(o) val={vdd/2} rise=5
.meas tran div_ratio param='periods*fclk/3'
.control
run
rusage totalcputime
.endc
.end
