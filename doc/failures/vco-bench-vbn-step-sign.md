# vco bench: the vbn step had its sign turned

The vco bench steps vbn by a series source between the bias block's output and the core. The
source was written with its plus end on the bias block's side, so a positive offset lowered the
core's gate bias, and vbn_gain_mhz_v came out +1195.7, +1075.5 and +1276.0 MHz/V at tt, slow and
fast (commit b50b584). The noise bench, whose source was the right way round, measured
-1234.2 MHz/V at tt for the same core. Turning the source round (commit 3c01b60) left the tt operating point
without convergence (gmin and source stepping failed, trouble at xbias.en_n), so the source keeps
its first orientation and is given the negative of the step (commit 39acda9). A unit test reads the
deck and checks that a positive step raises the core's vbn.
