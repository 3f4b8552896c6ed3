* c2c, CML to CMOS clock converter
.subckt c2c vdd vss inp inn en ck

* couple from the buffer
xcp inp ap cap_cmim w=5u l=5u   $ 40 fF: 0.75 of the buffer swing reaches the first gate
xcn inn an cap_cmim w=5u l=5u   $ 40 fF: same load on the other phase

* Gain stages are NMOS with rppd loads, not inverters. At the slow corner an inverter
* biased at its trip point has too little current to reach 7 GHz.
xn1p bp ap vss vss sg13_lv_nmos w=3u l=0.13u ng=1   $ 3 um: about 75 uA/um at its own bias, gain near 1.5 at 7 GHz
xn1n bn an vss vss sg13_lv_nmos w=3u l=0.13u ng=1   $ 3 um: twin of the first stage, loads inn like inp
xrlp vdd bp vss rppd w=1u l=8u b=0   $ 2.2 kohm: sets the bias current and the stage pole near 9 GHz
xrln vdd bn vss rppd w=1u l=8u b=0   $ 2.2 kohm: matches the other side
xrfp bp ap vss rppd w=0.5u l=40u b=0   $ 21 kohm: self-bias with a corner far below 5.5 GHz
xrfn bn an vss rppd w=0.5u l=40u b=0   $ 21 kohm: matches the other side

* second stage, with a dummy gate on the unused phase
xn2 c bp vss vss sg13_lv_nmos w=3u l=0.13u ng=1   $ 3 um: replica of the first stage, so its input bias fits
xn2d vss bn vss vss sg13_lv_nmos w=3u l=0.13u ng=1   $ 3 um: gate load equal to the stage above
xrl2 vdd c vss rppd w=1u l=8u b=0   $ 2.2 kohm: replica load, output bias near 0.7 V

* third stage
xn3 e c vss vss sg13_lv_nmos w=4u l=0.13u ng=1   $ 4 um: largest swing on e before the coupling capacitor
xrl3 vdd e vss rppd w=1u l=7u b=0   $ 1.9 kohm: e centred near 0.6 V

* Couple e into a self-biased output inverter. Its own feedback resistor centres its input
* on its threshold at every corner, so the duty cycle stays near half where the DC-coupled
* inverter gave 34.5 % at the slow corner.
xcf e f cap_cmim w=7u l=7u   $ 77 fF: about 0.9 of the swing on e reaches the inverter gate
xrf ck f vss rppd w=0.5u l=19u b=0   $ 10 kohm: self-bias settles within 1 ns with the capacitor

* Pull f high while disabled, so ck rests at 0 V. With ck mid-rail every TSPC stack of the
* divider conducts and the divider has no operating point to start from.
xmhold f en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ 0.5 um: holds f against the 10 kohm feedback, 1 fF of drain on f when off

* drive ck
xn4 ck f vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1   $ 2.5 um: drives the divide-by-2 clock input, about 10 fF, low level under 0.12 V at tt
xp4 ck f vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1   $ 5 um: twice the NMOS, duty within 49-55 % from slow to fast
.ends c2c
