# Loop bench aimed its phase step at the wrong crossing

The first loop runs set the reference phase from the zero crossing of cmlbuf B's output and
started 17 ps on the wrong side instead of 10 ps. The hold capacitors track the buffer with
about 27 ps of lag (the sampler's track bandwidth is 4.7-7.7 GHz), so the sampler sees zero
that much later. The bench now aims at the hold capacitors' own falling crossing, taken while
they still track, and reads the starting error from the held value as before.
