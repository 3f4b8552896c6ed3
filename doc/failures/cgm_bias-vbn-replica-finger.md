# cgm_bias: a narrow replica finger does not track the core

vbn is made by a diode-connected replica of a core NMOS over a scaled share of the tail
resistor. The first replica was a single 0.64 um finger at 10 uA, scaled to 1/100 of a 64 um core
device built from 2 um fingers. At tt its gate-source voltage was 0.52 V at 15 uA while the core's
fingers needed 0.57 V for 10.5 uA, so the core drew 1.35 mA at tail code 7 instead of about
2.6 mA (hand deck, ideal 1.0 V vddvco, DC point). The kit's threshold depends on the finger
width, so a replica must use the core's finger.

The core devices are now 64 fingers of 1 um and the replica is one such finger at 15 uA, and the
core current lands within about 10 % of its design value at every corner.
