# vco_core: the common-mode loop leaves its range at ss and -20 C

The first AC-coupled core held the tank's common mode at vbn with a five-transistor amplifier on
vddvco (4 um mirror devices at 0.5 um) driving the PMOS gate line. At ss, -20 C and 0.97 V the
mirror diode needed 0.73 V of source-gate voltage, its drain sat at 0.24 V against a pair tail of
0.21 V, and the sensing device fell into triode. The loop then held the tank at 0.78 V against a
0.69 V target, and at tail code 0 (1.1 mA) the core did not start from a 3 mV kick (hand deck with
cgm_bias, ideal 0.97 V vddvco, band 0, vctrl 0.2 V).

The mirror devices are now 16 um, which keeps the pair saturated there. A first level shift of
the sensed level (a mirror of half the amplifier's tail into the 42 kohm sense resistors) was as
wide as the diode and lifted it by 0.53 V, so the loop pulled the tank to 0.08 V and the NMOS
pair into triode (1.4 mA at tail code 7, tt). The shift device is now 3 um, about 5 uA and 0.1 V,
and the tank sits at 0.49 V at tt and 0.55 V at ss and -20 C with vbn at 0.60 and 0.69 V.
