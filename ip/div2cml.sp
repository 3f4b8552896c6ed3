* div2cml, current-mode divide-by-2
.subckt div2cml vdd vss inp inn en ib outp outn

* enable
xpen en_bar en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnen en_bar en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* copy the ib line, switched by en
xnref ref ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1   $ copy of the bias block's reference diode: 100 uA
xnsw pd en ref vss sg13_lv_nmos w=2u l=0.13u ng=1   $ 2 um: drops under 20 mV at 100 uA
xppd pd pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2   $ 8 um: PMOS diode, 1:1 mirror
xppm nd pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2   $ 8 um: matches the diode
xnd nd nd vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ 2 um: one clock unit as a diode
xnoff nd en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ 0.5 um: grounds the clock bias while disabled
xpoff pd en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ 0.3 um: holds the PMOS mirror off while disabled
xcnd nd vss cap_cmim w=8u l=8u   $ 100 fF: keeps the clock swing off the bias node

* couple the clock pair from the buffer
xcgp inp gp cap_cmim w=7u l=7u   $ 77 fF: about 0.8 of the buffer swing reaches the 12 um of clock gates
xcgn inn gn cap_cmim w=7u l=7u   $ 77 fF: matches the other side
xrgp nd gp vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: input corner near 200 MHz, far below 5.5 GHz
xrgn nd gn vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: matches the other side

* master latch, transparent while inp is high
xnmc mt gp vss vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: three clock units, about 300 uA at the bias point
xnmh mh gn vss vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: matches the device above
xnmtp mn outn mt vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: steers the tail with the slave's 0.4 V of swing
xnmtn mp outp mt vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: matches the device above
xnmhp mn mp mh vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: loop gain near 2 at slow, at 4 um the latch did not regenerate
xnmhn mp mn mh vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: matches the device above
xrmp vdd mp vss rppd w=1.5u l=4.5u b=0   $ 800 ohm: about 0.4 V of swing at 0.5 mA
xrmn vdd mn vss rppd w=1.5u l=4.5u b=0   $ 800 ohm: matches the other side

* Pull mn down while disabled and for a few nanoseconds after en rises, so the divider leaves
* the set state once its tails carry current. With both sides equal the loop can sit balanced,
* and a noiseless simulation never leaves that state. The clock bias takes about 3 ns to charge
* the coupling capacitors.
xrset en_bar set vss rppd w=0.5u l=40u b=0   $ 21 kohm: with the capacitor below, a 3 ns release
xcset set vss cap_cmim w=10u l=10u   $ 157 fF: as above
xnset mn set vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 1 um: a few hundred mV of imbalance against the 800 ohm load

* slave latch, transparent while inn is high, driving the outputs
xnsc st gn vss vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: same as the master
xnsh sh gp vss vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: same as the master
xnstp outn mp st vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: same as the master
xnstn outp mn st vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: same as the master
xnshp outn outp sh vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: same as the master
xnshn outp outn sh vss sg13_lv_nmos w=6u l=0.13u ng=3   $ 6 um: same as the master
xrsp vdd outp vss rppd w=1.5u l=4.5u b=0   $ 800 ohm: same as the master
xrsn vdd outn vss rppd w=1.5u l=4.5u b=0   $ 800 ohm: same as the master

* estimated wire loads
cw_gp gp vss 1f
cw_gn gn vss 1f
cw_mp mp vss 0.5f
cw_mn mn vss 0.5f
cw_outp outp vss 0.5f
cw_outn outn vss 0.5f
cw_mt mt vss 0.3f
cw_mh mh vss 0.3f
cw_st st vss 0.3f
cw_sh sh vss 0.3f
.ends div2cml
