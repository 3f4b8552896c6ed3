# vco_core: the common-mode loop oscillates at the fast corner

At ff, 1.26 V and -20 C the vco bench could not fit the tuning pole, because the frequency kept
moving for the whole 13 ns run (tau 17 ns from the fit, commit b8e9d15). A 60 ns hand run (cgm_bias
on VDD, ideal 1.0 V vddvco, band 11, vctrl 0.5 V, tail code 0) showed the tank's common-mode loop
in a limit cycle of about 40 ns: the sensed level swung 0.49-0.77 V, the PMOS gate line 0.29-0.54 V,
and the frequency 5.97-6.18 GHz. With the PMOS gate line held at 0.40 V the run settled. A four
times larger compensation capacitor and a zero resistor of 20-100 kohm in series with it left the
cycle in place, because the tank's common mode itself settles in about 10 ns.

The loop amplifier's tail is now 0.5 um instead of 2 um, which cuts its transconductance and gain.
The same runs then settle at fast, tt, ss 105 C and ss -20 C (0.97 V), with the frequency drifting
by 40-100 MHz over the first 20-30 ns after the kick as the coupling and varactor bias nodes settle.
