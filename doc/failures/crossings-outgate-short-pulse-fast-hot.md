# outgate: short pulses at the enable edges at the transistor crossings

In the outgate bench, with en toggled at 16 clock phases, the shortest output high or low time was 27.5 ps at the ff_hot_low crossing (ff transistors, bcs passives, 105 °C, VDD 1.14 V) and 49.6 ps at the ss_cold crossing (ss transistors, wcs passives, -20 °C, VDD 1.14 V), under the specification's 65 ps (output_pulse). These figures come from the crossings run started at 2026-12-21 00:30 UTC, and the run started at 03:25 UTC gave the same (Crossing corners, sections ff_hot_low and ss_cold). With typical transistors the 03:25 run gave 75.5 ps with wcs passives and 76.5 ps with bcs passives. Every short pulse sits at an enable edge. At ff_hot_low the 27.5 ps pulse is the last one of a window, 225 ps after en falls, and the first pulse of the next window lasts 31.3 ps, 232 ps after en rises. At ss_cold the 49.6 ps pulse is the last one of a window. Every other pulse lasts 70 ps or more.
This is the mechanism of the slow-corner failure that raised the master and slave latch currents: en reaches the master latch near its balance point, and the late decision of the retiming stage reaches the gate latch during the high phase. The sign-off corners run ff at 1.26 V and -20 °C and ss at 105 °C, so neither crossing was covered before. The block is not mended yet. The retiming through two CML flip-flops that is still open for output_pulse must be checked at both crossings.
