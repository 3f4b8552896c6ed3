* tank coil
.subckt coil lp ln vss

* The PDK has no inductor model, so the coil is an ideal pi model (L, R and C).
rsp lp wp 1.85   $ half of 3.70 ohm: Q = 10 at 6 GHz with the end capacitance included
lcoil wp wn 1n   $ 1.0 nH differential: 0.70 pF of tank capacitance at 6 GHz
rsn wn ln 1.85   $ half of 3.70 ohm: keeps the model symmetric

* end capacitance to substrate
cep lp vss 25f   $ 25 fF: estimated winding capacitance at each end
cen ln vss 25f   $ 25 fF: matches the other end
.ends coil
