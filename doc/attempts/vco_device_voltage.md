# vco_device_voltage: varactor voltages with vctrl over its whole reach

The row holds every terminal pair of every core, bank and varactor device to 1.5 V over the
swing, with vctrl swept from 0 V to VDD. The varactor slices' channels are biased at vctrl and
coupled from the tank, so at vctrl = VDD the channel swings about 0.38 V above VDD against the
grounded body, and at vctrl = 0 V the gate, biased near 0.88 V, swings about 0.6 V above a channel
that dips below ground. Between vctrl 0.2 and 0.8 V the largest voltage is 1.21-1.24 V.

| attempt | what was tried | largest voltage | run |
|---|---|---|---|
| 1 | design of commit 816c995 | 1.628 V, channel to body of xmvp0 at vctrl 1.2 V, band 15, tail 7 (1.47-1.52 V gate to channel at vctrl 0 V) | vco bench at tt |
| 2 | channel coupling capacitors cut from 183 fF to 60 fF | 1.642 V channel to body at vctrl 1.26 V, 1.424 V gate to channel at vctrl 0 V | hand deck at fast, band 15, tail 7, ideal 1.0 V vddvco |

Cutting the channel's coupling did not cut its swing, because the slice's own capacitance to the
gate, driven in antiphase, is small beside it. Any node biased at vctrl with a tank swing above
0.24 V passes 1.5 V at vctrl = 1.26 V, so the channel bias must be buffered and shifted down from
vctrl (a follower), or the swing on the slice limited by a shunt capacitance, which costs range.
Neither was tried. The row stays unmet.
