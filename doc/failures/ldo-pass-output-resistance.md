# ldo: pass device output resistance at 170 mV headroom

At 1.12 V and the slow corner the pass device has only 170 mV across it and an output resistance near 160 ohm, so a plain diode mirror gave no open-loop rejection and all of it had to come from loop gain. This was seen in the supply-rejection deck run by hand at the slow corner with 1.12 V.

The mirror reference (xm6) now has its drain held near vddvco by xm7, so that the reference and the pass device see the same drain voltage. Taking that level straight from vddvco formed a positive feedback loop that raised the output noise to 66 to 79 nV/rtHz at the slow corner, so the level now reaches xm7 through 208 kohm and 2.4 pF. The rejection at 1 MHz and 1.12 V is then 36.5 dB at slow, 49 dB at tt and 45 dB at fast. It depends on the width of xm8: 10 % either way costs 3 to 6 dB.
