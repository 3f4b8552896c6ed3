* Behavioural VCO
* The phase state counts VCO cycles ahead of an ideal f0 clock, so a reference edge reads the
* phase error straight from it without integrating 6 GHz in a node voltage.
.subckt vco_behavioural vctrl outp outn phase params: f0=6e9 fa=6e9 vmid=0.5 kv1=420e6 kv2=0 kv3=0 amp=0.45 vcm=0.45 x0=0 rs=20
+ cvar=1.57p rvar=1.7k

* The fitted varactor capacitance loads vctrl behind the fitted tuning pole, and the frequency
* follows the varactor side.
rvar vctrl tune {rvar}
cvar tune 0 {cvar}

* phase state in cycles
bphase 0 phase i = 1e-12*(fa + kv1*(v(tune)-vmid) + kv2*(v(tune)-vmid)^2 + kv3*(v(tune)-vmid)^3 - f0)*(time > 0 ? 1 : 0)
cphase phase 0 1e-12
rphase phase 0 1e15

* tank outputs through the tank's source resistance
bp tankp 0 v = vcm + amp*sin(2*pi*(f0*time + v(phase) + x0))
bn tankn 0 v = vcm - amp*sin(2*pi*(f0*time + v(phase) + x0))
rp tankp outp {rs}
rn tankn outn {rs}
.ends vco_behavioural
