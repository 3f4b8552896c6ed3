* cmlbuf, tank buffer
.subckt cmlbuf vdd vss inp inn outp outn ib

* couple from the tank
xcinp inp gp cap_cmim w=9u l=9u   $ 127 fF: passes about 0.7 of the tank swing to the 32 um gate
xcinn inn gn cap_cmim w=9u l=9u   $ 127 fF: matches the other side
xrgp gp bias vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: input corner near 120 MHz, far below 5.5 GHz
xrgn gn bias vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: matches the other side

* Take the gate bias from the output common mode, lifted a quarter of the way to VDD. The
* gates then follow the load drop over corners, and the tail node stays above 0.14 V.
xrcp outp bias vss rppd w=0.5u l=40u b=0   $ 20.5 kohm: senses the output common mode
xrcn outn bias vss rppd w=0.5u l=40u b=0   $ 20.5 kohm: matches the other side
xrbt vdd bias vss rppd w=0.5u l=60u b=0   $ 30.6 kohm: with the sense pair, lifts the bias 0.25 of the way from the common mode to VDD
xcbias bias vss cap_cmim w=10u l=10u   $ 157 fF: holds the bias against the tank's common-mode ripple

* switch the tail current
xmp outn gp tail vss sg13_lv_nmos w=32u l=0.13u ng=16   $ 32 um: at 16 um the pair needed 0.82 V of gate-source for 1.5 mA, leaving the tail no headroom
xmn outp gn tail vss sg13_lv_nmos w=32u l=0.13u ng=16   $ matches the other side

* load resistors
xrlp vdd outp vss rppd w=4u l=3.5u b=0   $ 244 ohm: the same material as the bias block's sense resistor, so A follows vref
xrln vdd outn vss rppd w=4u l=3.5u b=0   $ 244 ohm: matches the other side

* Copy the ib line into a local diode of W/L 32. The bias block's diode is W/L 4 at 100 uA,
* and tail units at that current density leave saturation below a 0.3 V tail node.
xmin pd ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1   $ copy of the bias block's reference diode: 100 uA
xmpd pd pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2   $ 8 um: PMOS diode, 1:1 mirror
xmpm nd pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2   $ 8 um: matches the diode
xmnd nd nd vss vss sg13_lv_nmos w=16u l=0.5u ng=4   $ W/L 32: one tail unit as a diode

* tail units
xmtail tail nd vss vss sg13_lv_nmos w=16u l=0.5u ng=4 m=44   $ 44 units of 100 uA: 4.4 mA, saturated down to about 0.1 V

* estimated wire loads
cwinp inp vss 2f   $ estimated wire load: tank route and plate parasitic
cwinn inn vss 2f   $ estimated wire load: tank route and plate parasitic
cwoutp outp vss 5f   $ estimated wire load: route to the samplers
cwoutn outn vss 5f   $ estimated wire load: route to the samplers
.ends cmlbuf
