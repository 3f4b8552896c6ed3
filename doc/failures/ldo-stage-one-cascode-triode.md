# ldo: first-stage cascode in triode at the slow corner

With vddvco raised to 1.0 V, the second-stage device xm5 (6 um by 2 um) needed 0.78 V on its gate at the slow corner to carry the replica current. That left the output cascode of the folded stage (xpc2) with 0.11 V across it, in triode, so the first stage lost most of its gain. The supply rejection sat near 28 dB from 100 kHz to 1 MHz, where loop gain should have raised it well above that at the lower frequencies. This was seen in the ldo bench and in decks run by hand at the slow corner.

xm5 is now 24 um by 2 um, which brings the first-stage output down to about 0.47 V and keeps xpc2 saturated.
