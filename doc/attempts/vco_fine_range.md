# vco_fine_range: fine range of the lowest band code that reaches 5.85 GHz

The row asks every bank code that reaches into 5.85-6.15 GHz to tune by at least 250 MHz over
vctrl 0.2-0.8 V, while vco_kvco holds the gain over 0.3-0.7 V at the lock code, near 6.0 GHz, to
378-462 MHz/V. The lowest code that reaches 5.85 GHz at vctrl 0.8 V is centred near 5.7 GHz, and a
varactor's share of the frequency falls with the cube of the frequency, so its fine range is about
0.87 of the lock code's. The lock code's fine range is about 0.59 V times its K_VCO, because the
tuning curve flattens towards vctrl 0.8 V. K_VCO at 462 MHz/V then allows about 237-250 MHz at the
lowest code, and any K_VCO margin below the row's top goes straight off the fine range.

| attempt | what was tried | fine range | K_VCO at the lock code | run |
|---|---|---|---|---|
| 1 | AC-coupled core, varactor slices 5.24 um, tail code 4 | 251.1 MHz at tt, 268.0 at slow | 463.8 (halves 438.1 / 489.5) at tt, 492.8 (458.7 / 526.9) at slow | vco bench, 80 points, commit 2c038eb |
| 2 | slices 4.7 um, tail code from the trim (0) | 228.5 MHz at tt | 431.5 (409.6 / 453.3) at tt | vco bench, commit 816c995 |
| 3 | attempt 2 with six slices biased from vddvco | 228.7 MHz at tt | 431.8 (409.8 / 453.7) at tt | vco bench, commit b8e9d15 |

The row stays unmet. Meeting both rows needs a tuning curve whose gain rises towards the ends of
0.2-0.8 V, for example slices with offset gate biases, which was not tried.
