# ldo: ldo_ok asserted at 0.70 V during start-up

During start-up ldo_ok rose while vddvco was still at 0.70 V. The 6 pF capacitor across the top of the divider coupled the fast output ramp onto ok_tap, and the comparator's reference was still ramping with the output, so it read a ratio rather than a level. This was seen in the ldo testbench at tt, slow and fast (vout_when_ldo_ok_rises).

The comparator's ok_tap input now goes through 0.5 Mohm of rhigh and 0.4 pF, and the vref filter is bypassed until ldo_ok rises, so the reference settles within about 1.5 us of enable. ldo_ok now rises with vddvco above 0.93 V.
