Divider chain from cmlbuf C on a still tank, enabled
.include ../ip/div15.sp
* Let the step grow to 20 ps while nothing moves. A free-running stage still gets short steps,
* because the truncation error limits them.
.param vdd=1.2 tstep=20p tstop=200n

* supplies, one for the divider chain alone
vdd vdd 0 {vdd}
vchain chain_supply 0 {vdd}
rchain chain_supply vchain 0.1
ven en 0 {vdd}
vdiv_on en_div 0 pwl(0 0 0.2n 0 0.25n {vdd})

* Stand in for a still tank at its common mode behind 185 ohm, half the tank's 370 ohm
* differential resistance at resonance.
vp tank_srcp 0 0.45
vn tank_srcn 0 0.45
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
linearize v(vdd) v(clk_wd) v(ck) v(o)
wrdata still.txt v(vdd) v(clk_wd) v(ck) v(o)
rusage totalcputime
.endc
.end
