Divider chain from cmlbuf C: div2cml, c2c and div15
.include ../ip/div15.sp
.param vdd=1.2 fclk=7e9 amplitude=0.45
.param steps=15
.param tstep={1/(fclk*steps)}
* Run to the last possible end of the window: it opens on the first output edge after 13 ns, at most
* 31 cycles later, and holds 20 output periods.
.param tstop={13n+634/fclk}

* supplies, one for the divider chain alone
vdd vdd 0 {vdd}
vchain chain_supply 0 {vdd}
rchain chain_supply vchain 0.1
ven en 0 {vdd}
vdiv_on en_div 0 pwl(0 0 0.2n 0 0.25n {vdd})

* Stand in for the tank with 0.45 V peak behind 185 ohm, half the tank's 370 ohm
* differential resistance at resonance.
vp tank_srcp 0 sin(0.45 {amplitude} {fclk} 0 0 180)
vn tank_srcn 0 sin(0.45 {amplitude} {fclk} 0 0 0)
rp tank_srcp tankp 185
rn tank_srcn tankn 185

* bias, buffer C, the chain and its loads
xbias vdd 0 en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xbufc vdd 0 tankp tankn bufp bufn ib_cml cmlbuf
xd2 vchain 0 bufp bufn en_div ib_cml d2p d2n div2cml
xc2c vchain 0 d2p d2n en_div ck c2c
xdiv vchain 0 ck o div15
xdiv4 vdd 0 o clk_wd cnt div4

* The pfd's load on o is its DN flip-flop's clock input. Only that kit flip-flop is placed,
* with D and reset tied high, because the whole pfd would add a third of the run time.
xpfd_input dn dn_bar o vdd vdd vdd 0 sg13g2_dfrbp_1

rib_sscp ib_sscp 0 50k
rib_fll ib_fll 0 50k

* varactor gate load on the bias block's vvar output
cvvar vvar 0 250f

* estimated wire loads between the blocks
cw_bufp bufp 0 5f
cw_bufn bufn 0 5f
cw_d2p d2p 0 2f
cw_d2n d2n 0 2f
cw_ck ck 0 2f
cw_o o 0 5f

* Shunt every node with 10 Mohm. The dynamic nodes of the TSPC cells and c2c's mirror float
* while en_div is low, and with 100 Mohm the operating point failed at the slow corner.
* Merge breakpoints closer than 10 fs, which otherwise can stop a run on a vanishing step.
.options method=trap rshunt=1e7 minbreak=1e-14
.tran {tstep} {tstop} 0 {tstep}

.control
run
linearize v(tank_srcp) v(vdd) v(o) v(ck) v(xdiv.mod1) v(xdiv.x1.a_bar) v(xdiv.x1.a_dyn) v(xdiv.x1.m_latch) v(xdiv.x1.m_bar) v(xdiv.mod0) v(clk_wd) i(vchain)
wrdata divider.txt v(tank_srcp) v(vdd) v(o)

* nodes of the first div23 cell, for its timing margin
wrdata margin.txt v(vdd) v(ck) v(xdiv.mod1) v(xdiv.x1.a_bar) v(xdiv.x1.a_dyn) v(xdiv.x1.m_latch) v(xdiv.x1.m_bar) v(xdiv.mod0)

* chain supply current and the watchdog clock
wrdata chain.txt v(vdd) i(vchain) v(clk_wd) v(ck)
rusage totalcputime
.endc
.end
