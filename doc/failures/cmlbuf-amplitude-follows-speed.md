# cmlbuf: held amplitude follows the corner's speed, not the tail current times the load

With the tail re-mirrored into saturated units and the pair biased from its replica, the
buffer's current is the bias block's vref/R copy (89.6, 101.5 and 114.1 uA a unit at slow, tt and
fast), and the load is the same rppd, so the product I times R_load moves by only a few
percent. The held amplitude still spreads from 0.276 V at slow to 0.390 V at fast against
0.339 V at tt (sspd bench, commit 89fd04a). The output pole (240 ohm on about 100 fF of pair
drain, samplers and wire) sits near 6.5 GHz, so the 6 GHz amplitude depends on the pole and on
how fully the pair switches, and both are lower at slow. The sampler adds to it: the held
amplitude over the buffer's amplitude is 0.87 at slow, 0.98 at tt and 1.05 at fast, because the
PMOS switches see a 0.74 V common mode at slow.

Raising the current and lowering the load (300 ohm with 3 mA, 220 ohm with 3.6 mA, 180 ohm with
4.4 mA) moved the slow figure from 0.259 to 0.274 and 0.287 V and the tt figure from 0.322 to
0.329 and 0.341 V. The ratio of slow to tt stays near 0.84. This is not fixed.
