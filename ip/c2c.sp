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

* Hold the second stage low while disabled, so ck rests at 0 V. With ck mid-rail every
* TSPC stack of the divider conducts and the divider has no operating point to start from.
xmenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ minimum inverter: en is a static logic level
xmenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ minimum inverter: en is a static logic level
xmhold c enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 1 um: holds c low against the 2.2 kohm load, 1 fF of drain on c when off

* third stage
xn3 e c vss vss sg13_lv_nmos w=4u l=0.13u ng=1   $ 4 um: pulls e below 0.2 V so the inverter below sees a near rail-to-rail input
xrl3 vdd e vss rppd w=1u l=7u b=0   $ 1.9 kohm: e centred near the inverter's threshold

* Drive ck through an inverter. The divider cell miscounts with a 0.13 V low level
* from a resistor-loaded stage, so ck must reach both rails.
xn4 ck e vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ 2 um: drives the divider cell's clock input, about 11 fF
xp4 ck e vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ 4 um: twice the NMOS, duty near 50 % at tt
.ends c2c
