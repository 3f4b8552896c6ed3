# ldo: two low poles and too little phase margin

With a 1.2 to 1.5 pF capacitor on the first-stage output and a 5 to 10 kohm zero resistor, the loop had a unity-gain frequency of 40 to 70 MHz and a phase margin of 0 to 30 degrees at the fast corner, because the output pole falls near 1 MHz once the replica mirror raises the output resistance. This was seen in the loop-break deck run by hand at tt, slow and fast, at 0.5 and 4 mA.

The first-stage output now carries 15 pF with a 2.6 kohm zero resistor. The margin is 47 degrees or more at every corner from 0.5 to 4 mA, with the unity-gain frequency between 6 and 28 MHz.
