Behavioural loop from lock with a 10 ps phase error
* Closes the loop on ideal views of every block at the plan's numbers: K_PD 0.7 V/rad,
* Gm 6.1 uS gated half the period, R 5k, C1 32p, C2 2p, K_VCO 420 MHz/V.
.include ../model/spice/vco_behavioural.sp
.param vdd=1.2 tref=5n tedge=0.5n start_ps=10 gm=6.1u amp=0.35 vcm=0.85
.param x0={0.5 + start_ps*1e-12*6e9 - 6e9*tedge}

* reference and sampling switches
vref ref 0 pulse(0 {vdd} {tedge - 15p} 30p 30p {tref/2 - 30p} {tref})
xvco vctrl bp bn phase vco_behavioural amp={amp} vcm={vcm} x0={x0} rs=1
s1 bp hp 0 ref track
s2 bn hn 0 ref track
.model track sw vt={vdd/2} vh=0 ron=150 roff=1e12
chp hp 0 50f
chn hn 0 50f

* transconductance pump, gated while ref is high
bpump 0 vctrl i = gm*(v(hp)-v(hn))*0.5*(1 + tanh(40*(v(ref) - vdd/2)))

* loop filter
rz vctrl vz 5k
c1 vz 0 32p
c2 vctrl 0 2p
.ic v(vctrl)=0.5 v(vz)=0.5

.options method=trap
.tran 1p 52n 0 1p
.control
run
wrdata loop_behavioural.dat v(phase) v(vctrl)
.endc
.end
