* cmlbuf, tank buffer
.subckt cmlbuf vdd vss inp inn outp outn ib

* couple from the tank
xcinp inp gp cap_cmim w=7u l=7u   $ 77 fF: with the pair's gate it keeps the tank load near 23 fF
xcinn inn gn cap_cmim w=7u l=7u   $ 77 fF: matches the other side
xrgp gp bias vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: input corner near 140 MHz, far below 5.5 GHz
xrgn gn bias vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: matches the other side

* Bias the gates from a replica of one pair device, so the tail node sits near 0.3 V
* over corners and the tail units stay close to saturation.
xrtop vdd bias vss rppd w=0.5u l=3u b=0   $ 1.7 kohm: about 30 uA through the replica
xmrep bias bias rs vss sg13_lv_nmos w=0.53u l=0.13u ng=1   $ 1/30 of a pair device: same Vgs and body bias at balance
xrbot rs vss vss rppd w=0.5u l=22u b=0   $ 11.6 kohm: sets the replica source, hence the tail node
xcbias bias vss cap_cmim w=10u l=10u   $ 157 fF: holds the bias against the tank's common-mode ripple

* switch the tail current
xmp outn gp tail vss sg13_lv_nmos w=16u l=0.13u ng=8   $ 16 um: best switching for the charge a 25 fF tank load allows
xmn outp gn tail vss sg13_lv_nmos w=16u l=0.13u ng=8   $ 16 um: matches the other side

* load resistors
xrlp vdd outp vss rppd w=4u l=5u b=0   $ 340 ohm: larger values no longer raise the amplitude into the sampler load
xrln vdd outn vss rppd w=4u l=5u b=0   $ 340 ohm: matches the other side

* tail units on the ib line
xmtail tail ib vss vss sg13_lv_nmos w=2u l=0.5u m=30   $ 30 units of 100 uA, matched to the reference diode: 3 mA

* estimated wire loads
cwinp inp vss 2f   $ estimated wire load: tank route and plate parasitic
cwinn inn vss 2f   $ estimated wire load: tank route and plate parasitic
cwoutp outp vss 5f   $ estimated wire load: route to the samplers
cwoutn outn vss 5f   $ estimated wire load: route to the samplers
.ends cmlbuf
