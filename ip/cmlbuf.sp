* cmlbuf, tank buffer
.subckt cmlbuf vdd vss inp inn outp outn ib

* couple from the tank
xcinp inp gp cap_cmim w=9u l=9u   $ 127 fF: passes about 0.7 of the tank swing to the 36 um gate
xcinn inn gn cap_cmim w=9u l=9u   $ 127 fF: matches the other side
xrgp gp bias vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: input corner near 120 MHz, far below 5.5 GHz
xrgn gn bias vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: matches the other side

* switch the tail current
xmp outn gp tail vss sg13_lv_nmos w=36u l=0.13u ng=18   $ 36 um: 1.8 mA a side at balance, the replica's current density
xmn outp gn tail vss sg13_lv_nmos w=36u l=0.13u ng=18   $ matches the other side

* load resistors
xrlp vdd outp vss rppd w=4u l=3.45u b=0   $ 240 ohm: 3.6 mA gives 0.86 V pp, the same material as the bias block's reference resistor
xrln vdd outn vss rppd w=4u l=3.45u b=0   $ 240 ohm: matches the other side

* copy the ib line locally
xmin pd ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1   $ copy of the bias block's reference diode: 100 uA
xmpd pd pd vdd vdd sg13_lv_pmos w=64u l=1u ng=8   $ 64 um: PMOS diode, 1:1 mirror, long against the outputs' unequal drains
xmpm nd pd vdd vdd sg13_lv_pmos w=64u l=1u ng=8   $ matches the diode, feeds the tail diode
xmpr bias pd vdd vdd sg13_lv_pmos w=64u l=1u ng=8   $ matches the diode, feeds the replica

* Re-mirror into tail units of W/L 206. At 100 uA a unit has a Vdsat of 0.148 V at ss and
* 105 C, and the diode's own drain sits within 60 mV of the tail node, so the copy is close.
xmnd nd nd vss vss sg13_lv_nmos w=72u l=0.35u ng=8   $ 72 um: one tail unit as a diode
xmtail tail nd vss vss sg13_lv_nmos w=72u l=0.35u ng=8 m=36   $ 36 units of 100 uA: 3.6 mA

* Bias the pair from a replica of one pair device at its balanced current density, standing
* on an rppd. The tail node then sits at 100 uA times that rppd, a ratio of vref, whatever
* the pair's threshold. At slow the replica's PMOS source keeps only its own Vdsat (0.21 V),
* so the replica runs about 7 % under a tail unit and the tail node sits near 0.2 V.
xmr bias bias rs vss sg13_lv_nmos w=2u l=0.13u ng=1   $ 2 um at 100 uA: the pair's density at balance
xrs rs vss vss rppd w=0.5u l=4.2u b=0   $ 2.2 kohm: holds the tail node at 0.2 V or more, 80 mV above the units' Vdsat at slow
xcbias bias vss cap_cmim w=10u l=10u   $ 157 fF: holds the bias against the tank's common-mode ripple

* estimated wire loads
cwinp inp vss 2f   $ estimated wire load: tank route and plate parasitic
cwinn inn vss 2f   $ estimated wire load: tank route and plate parasitic
cwoutp outp vss 5f   $ estimated wire load: output route
cwoutn outn vss 5f   $ estimated wire load: output route
cwtail tail vss 5f   $ estimated wire load: the tail units' common drain
.ends cmlbuf
