# outgate: short first pulse at ff, 105 °C and 1.14 V

At the ff_hot_low crossing (ff transistors, bcs passives, 105 °C, VDD 1.14 V) the outgate bench, with en toggled at 16 clock phases, gave a shortest output high or low time of 38.96 ps, under the specification's 65 ps (output_pulse). The same bench gave 72.0 ps at ss_cold, 75.3 ps at tt_wcs and 76.0 ps at tt_bcs (crossings trial run of 2026-12-20, build/crossings/trial3). The short pulse is the first one of an enable window, 227 ps after en rises, while every other pulse lasts 70 ps or more. This is the mechanism of the slow-corner failure that raised the master and slave latch currents: en reaches the master latch near its balance point, and the late decision of the retiming flip-flops reaches the gate latch during the high phase.
The fast transistors at low supply and high temperature were not covered by the sign-off corners, which run ff at 1.26 V and -20 °C. The block is not mended yet. A second retiming stage or a faster latch clock, as that note suggests, must be checked at this crossing as well.
