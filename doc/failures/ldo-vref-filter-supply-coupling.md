# ldo: supply ripple coupled into the filtered reference

With a 3.3 pF filter capacitor, chosen so that the vref buffer could charge it quickly, supply ripple reached vref_f through the gate capacitance of the input device (its drain follows the supply in the fold) and through the n-well of the PMOS bypass switch, which sat on vdd. With an ideal vref and the first cut's 40 um input pair, vref_f carried -42 dB of the supply ripple at 1 MHz at fast, and vddvco passes vref_f with a gain of 1.67. This was seen in a deck run by hand with an ideal vref. With the well moved to vref and the pair narrowed to 20 um by 1 um, vref_f came to -45 dB, but the ripple of the bias block's vref through the filter adds to it, and the ldo bench still gave 38.6 dB at fast and 39.8 dB at tt.

The filter is now 4 Mohm with 6.6 pF. The rejection in the ldo bench is 48.2, 44.8 and 46.0 dB at tt, slow and fast.
