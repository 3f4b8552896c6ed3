# vco_core: K_VCO under 378 MHz/V with bcs passives

At the tt_bcs crossing (tt transistors, bcs passives, 27 °C, VDD 1.2 V) the vco bench chose code 8 (5.996 GHz at vctrl 0.5 V) and measured 415.6 MHz/V over vctrl 0.3-0.5 V but only 377.5 MHz/V over 0.5-0.7 V, just under the 378 MHz/V of vco_kvco_low. The gain over the whole 0.3-0.7 V was 396.6 MHz/V. With wcs passives and the same transistors (tt_wcs) the bench chose code 10 at 5.983 GHz and measured 397.7 and 436.7 MHz/V, so the passive corner alone moves the gain by about 5 %. These figures come from the crossings run started at 2026-12-21 03:25 UTC (Crossing corners, sections tt_bcs and tt_wcs).

The coil is an ideal model, so the tank capacitance at 6 GHz is the same at both crossings. The likely cause is the cap_cmim coupling capacitors in series with each varactor slice (183 fF, eight times the varactor). They are 0.9 times typical at bcs, so a smaller part of the varactor's swing reaches the tank. The tuning pole rose from 62 to 88 MHz between the two crossings, which agrees with the coupling capacitors and the rppd feed resistors both being smaller. The tail resistors are rppd too, and their lower value at bcs gives a larger swing, which would flatten the varactor's averaged curve in the same direction. The run does not separate the two. At every crossing the gain over the upper half of the vctrl range is 6.7 to 9.2 % below that over the lower half, and that compression takes up most of the ±10 % window.

This is not fixed. A designer would first flatten the gain over vctrl, for example by biasing the slices from two or three vvar levels so that their C-V steps overlap. Larger coupling capacitors would also make the gain follow the cap_cmim corner less, at the cost of fine range. Either change must be checked against vco_kvco_high at the slow corner, where the project's results table gives 459.8 MHz/V against 462 MHz/V.
