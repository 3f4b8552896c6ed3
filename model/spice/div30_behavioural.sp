* Behavioural divide-by-30
* Reads the VCO's phase state, so it counts exactly 30 and adds only its fitted delay.
.subckt div30_behavioural phase o params: f0=6e9 x0=0 delay=150p swing=1.2 sharp=40
bo o 0 v = swing/2*(1 + tanh(sharp*sin(2*pi*(f0*(time - delay) + v(phase) + x0)/30)))
.ends div30_behavioural
