# ldo: fast loop ringing with its cascode biased from vddvco

The cascode of the fast loop's NMOS mirror first took its gate from a divider on vddvco (0.8 of vddvco, 1 pF). Below about 5 MHz the cascode gate then followed vddvco, and the fast loop's gain rose to a peak of 38 dB near 3 MHz at ss and -20 C with the oscillator at its DC point. The combined loop had no phase margin left there, and the start deck rang at about 55 to 80 MHz and grew instead of settling. This was seen in the loop-break decks and the start deck run by hand at ss and -20 C.

The cascode gate now comes from a diode-connected NMOS fed with 8 uA from bias_p, which does not follow vddvco. The fast loop's margin is 65.6 to 67.7 degrees at tt, slow and fast in the ldo bench on commit 244f05e.
