# outgate latches leak while holding

The retiming latches, clocked from the coupled clock (0.25 V per side, nearly sinusoidal), were partly transparent while holding, and a late en reached the gate latch during the high phase. The output showed runt pulses of 9 to 47 ps at some en phases (outgate bench, tt). A local CML clock buffer (1.5 mA) now squares the latch clock.
A further 10 ps was lost on the first pulse after enable while the AND gate's inner node discharged from its idle level. Four tail units now keep 0.4 mA in the clock pair while the gate is off.
