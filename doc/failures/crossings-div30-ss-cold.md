# div30: no output at 7 GHz at ss and -20 °C

At the ss_cold crossing (ss transistors, wcs passives, -20 °C, VDD 1.14 V) div30 behind c2c gave no output edge in the 60-cycle window at 7 GHz, so the divider bench printed the whole window (div_ratio 61) against the 29.95 to 30.05 of divider_counts. The c2c bench at the same crossing shows the cause: ck reaches only 78.3 % of VDD high and falls only to 21.6 % (c2c_high and c2c_low miss), with a 54.8 % duty cycle. Both figures come from the crossings run started at 2026-12-21 00:30 UTC, and the run started at 03:25 UTC gave the same (Crossing corners, section ss_cold).
The levels are close to those at the slow corner (76.3 % and 24.3 % in the c2c bench at slow), so slow transistors starve the converter at 7 GHz whether they are hot or cold. The block is not mended yet, and a converter fix must be checked at this crossing as well as at the slow corner.
