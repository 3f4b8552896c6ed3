# Whole loop deck found no operating point

The loop bench's first whole-deck run at the typical corner stopped before time zero: gmin
stepping, source stepping and the transient operating point all failed, after about five
minutes. Decks with every block but c2c, or every block but the dividers, converged. At DC
the self-biased c2c rests mid-rail, so every TSPC stack in div30 conducts and the divider's
feedback loops sit at their switching points. Starting the transient with `uic` from two
partial operating points was tried and failed differently: internal device nodes started at
0 V and the bias, regulator and vctrl swung by up to 0.4 V in the first nanoseconds.

c2c now has an enable (`en`, on top-level port `en_div`). While it is low a small NMOS holds
the second stage low, so ck rests at 0 V and the divider has a proper DC state. The benches
raise it 20 ps into the run. With that and gmin stepping skipped (`gminsteps=0 noopiter`),
source stepping finds the whole deck's operating point in about 6 s.
