# vco_core: fine range under 250 MHz on the lower bands

With the varactor sized for 418 MHz/V over vctrl 0.3-0.7 V at the lock code, the fine range over 0.2-0.8 V was 279 MHz at band 15 but 211 MHz at band 0 (vco bench at the typical corner, 5.5 um slices). The design as built gives 406 MHz/V at the lock code and at least 219, 234 and 215 MHz on the bands that reach into 5.85-6.15 GHz at tt, slow and fast (vco bench through signoff sim). A given capacitance swing moves the frequency in proportion to f cubed, and the range runs from 5.5 to 6.4 GHz. The ends of the varactor's curve are flatter than its middle, so the fine range is only about 0.59 V times the gain at the lock code.

Meeting 250 MHz on every band that reaches into 5.85-6.15 GHz needs about 16 % more varactor, which takes K_VCO at the lock code to about 510 MHz/V at slow, where the smaller swing steepens the curve (437 MHz/V there now), against at most 462 MHz/V. The gain row is kept centred and the fine range row is reported against the bands that reach into 5.85-6.15 GHz.
