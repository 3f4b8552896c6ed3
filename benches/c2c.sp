c2c clock levels and duty cycle behind div2cml at a 7 GHz oscillator
.include ../ip/div15.sp
.param vdd=1.2 fclk=7e9
.param steps=100
.param tstep={1/(fclk*steps)}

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

* bias, buffer C, div2cml, the converter and div15 as its load
xbias vdd 0 en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xbufc vdd 0 tankp tankn bufp bufn ib_cml cmlbuf
xd2 vdd 0 bufp bufn en_div ib_cml d2p d2n div2cml
xc2c vdd 0 d2p d2n en_div ck c2c
xdiv vdd 0 ck o div15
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

* Shunt every node with 10 Mohm. The dynamic nodes of the TSPC cells and c2c's mirror float
* while en_div is low, and with 100 Mohm the operating point failed at the slow corner. Merge
* breakpoints closer than 10 fs, which otherwise can stop a run on a vanishing step.
.options method=trap rshunt=1e7 minbreak=1e-14
.tran {tstep} 12n 0 {tstep}

.control
run
linearize v(vdd) v(ck)
wrdata c2c.txt v(vdd) v(ck)
rusage totalcputime
.endc
.end
