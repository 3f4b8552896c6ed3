# ldo: zero resistor leaving too little phase margin at fast

To speed up the start-up, the compensation was changed to 7.3 pF with a 5.2 kohm zero resistor. The resistor lifted the loop gain above the zero to a plateau of 12 to 15 dB, so the gain crossed 0 dB only at 53 MHz, past the pole of the pass device's gate, with 33 degrees of margin at fast (15 degrees with 5 pF). A 1 mA load step rang at about 55 MHz. The older probe, which drives vref and divides the feedback node by the difference of the amplifier inputs, reported more than 100 degrees, because vref_f also sets the bias currents through the bias follower and so reaches the output outside the amplifier. This was seen with the loop opened at the amplifier's feedback input in decks run by hand at fast, slow and ss at -20 C, and in the load step of the ldo bench at fast.

The zero resistor is now 2.6 kohm. The ldo bench opens the loop at the same point and reports 66.9, 79.5 and 58.4 degrees at tt, slow and fast, the worse of the oscillator's own load and 3.9 mA.
