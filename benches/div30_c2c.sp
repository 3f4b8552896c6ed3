Divide-by-30 through c2c from cmlbuf B
.include ../ip/div30.sp
.param vdd=1.2 fclk=7e9
.param tstep={1/(fclk*50)}
* run two nominal periods of start-up ahead of the counted window
.param tstop={12n+94/fclk}

* supplies and enables
vdd vdd 0 {vdd}
ven en 0 {vdd}
vdiv_on en_div 0 pwl(0 0 0.2n 0 0.25n {vdd})

* Stand in for the tank with 0.45 V peak behind 185 ohm, half the tank's 370 ohm
* differential resistance at resonance.
vp tank_srcp 0 sin(0.45 0.45 {fclk} 0 0 180)
vn tank_srcn 0 sin(0.45 0.45 {fclk} 0 0 0)
rp tank_srcp tankp 185
rn tank_srcn tankn 185

* sampling clocks with real edges
vsmp smp_src 0 pulse(0 {vdd} 1n 25p 25p 2.475n 5n)
rsmp smp_src smp 50
vsmpb smpb_src 0 pulse({vdd} 0 1n 25p 25p 2.475n 5n)
rsmpb smpb_src smpb 50

* bias, buffer B with the sampler and its dummy, converter, divider and its loads
xbias vdd 0 en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xbufb vdd 0 tankp tankn bufp bufn ib_cml cmlbuf
xsspd vdd 0 bufp bufn smp smpb hp hn sspd
xc2c vdd 0 bufp bufn en_div ck c2c
xdiv vdd 0 ck o div30
xdiv4 vdd 0 o clk_wd cnt div4
xpfd_ref vdd 0 smp o up dn near pfd

rib_sscp ib_sscp 0 50k
rib_fll ib_fll 0 50k

* varactor gate load on the bias block's vvar output
cvvar vvar 0 250f

* Shunt every node with 100 Mohm. The dynamic nodes of the TSPC cells float while ck rests
* low, and without a path to ground the operating point fails at some corners.
* Merge breakpoints closer than 10 fs. At 6 GHz a time point fell just short of the sampling
* clock's edge at 11 ns, and the run stopped on a step of 4e-24 s.
.options method=trap rshunt=1e8 minbreak=1e-14
.tran {tstep} {tstop} 0 {tstep}

.control
run
linearize v(tank_srcp) v(vdd) v(o) v(xdiv.clk1) v(xdiv.mod2) v(xdiv.x2.a_bar) v(xdiv.x2.a_dyn) v(xdiv.x2.m_latch) v(xdiv.x2.m_bar) v(xdiv.mod1)
wrdata divider.txt v(tank_srcp) v(vdd) v(o)

* nodes of the first div23 cell, for its timing margin
wrdata margin.txt v(vdd) v(xdiv.clk1) v(xdiv.mod2) v(xdiv.x2.a_bar) v(xdiv.x2.a_dyn) v(xdiv.x2.m_latch) v(xdiv.x2.m_bar) v(xdiv.mod1)
rusage totalcputime
.endc
.end
