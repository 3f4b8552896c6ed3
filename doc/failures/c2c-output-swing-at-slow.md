# c2c output swing short at the slow corner

With the inverter DC-coupled to the third gain stage, e sat about 0.1 V above the inverter's threshold at the slow corner, so ck was high for only 24 % of the period and reached 0.67 V at 7 GHz (hand run of cmlbuf B, the sampler, c2c, div2 and one div23 cell, slow corner, 0.45 V tank stand-in behind 185 ohm). The review had measured 0.95 V and 34.5 % on the earlier buffer.

The inverter is now AC-coupled from e and biased by its own feedback resistor, so its input sits on its own threshold at every corner. The duty cycle is 53.0 %, 54.5 % and 51.8 % at tt, slow and fast, and the levels at tt and fast are within 8 % of the rails (c2c bench). At the slow corner ck still swings only from 24.3 % to 76.3 % of VDD. This part is not fixed.

The cause is the gain of a CMOS stage at 7 GHz at ss, 1.14 V and 105 C. A seven-stage ring of inverters that each drive only the next one runs at 37 ps a stage there (hand run), so an inverter driven with 0.58 V peak to peak at 7 GHz gives back about the same swing. The resistor-loaded gain stages give 1.1 to 1.3 each at 7 GHz, because their output pole is near 5 GHz at that corner. A fourth gain stage, half the load resistance, an AC-driven PMOS load in place of the resistor, and a second AC-coupled inverter were each tried, and none raised the swing at ck (the best gave 0.27 to 0.88 V). Reaching the rails needs a stage with more gain-bandwidth than the kit's devices give at this corner, or a first divider stage that does not need a rail-to-rail clock.
