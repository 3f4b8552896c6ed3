# ldo: supply rejection loses its null at a low supply

With a 1.2 V supply the regulator's rejection has a null near 1.4 MHz with wcs passives and near 2 MHz with bcs passives (tt transistors), and it gives 49.7 and 46.4 dB at 1 MHz. At 1.12 V, the trough of 20 mV of ripple, the null is gone at every crossing. Rejection then falls by about 20 dB a decade above 0.3 MHz and reaches 30.8 dB at ss_cold, 38.6 dB at ff_hot_low, 36.9 dB at tt_wcs and 39.8 dB at tt_bcs at 1 MHz, against the 40 dB of the stretch row ldo_psrr_trough. At ss_cold the null is already gone at the crossing's own 1.14 V supply, so ldo_psrr misses there with 38.2 dB, and ff_hot_low at 1.14 V gives 40.1 dB with no null. These figures come from the crossings run started at 2026-12-21 03:25 UTC (Crossing corners), read from the AC curves that the ldo bench writes in each run's folder.

The null comes from the replica mirror (xm6, xm7, xm8), which is sized to cancel the pass device's supply error at 1 MHz. The likely cause is that the pass device and its replica leave saturation with only 120 to 140 mV across them, first at ss and -20 °C where the threshold is highest, so that only the loop's own gain is left at 1 MHz. The run does not print the devices' operating points, so this was not confirmed. The null moves with the passive corner because the replica's tracking filter (xrq with xcq) is made of rppd and cap_cmim.

This is not fixed. A designer would try a wider pass device and replica, so that both stay saturated with 120 mV across them at ss and -20 °C, or a higher loop gain at 1 MHz. Either change must be checked for phase margin at the light load and for the dropout row.

With the fast loop of the start-step fix in place (commit 7602d9b), the crossing runs of the ldo bench give 46.2 dB at ss and -20 °C and 44.5 to 47.7 dB at the other crossings at 1 MHz, and 41.2 to 44.9 dB at 1.12 V. The fast loop adds gain at 1 MHz. The pass device's saturation was not examined again.
