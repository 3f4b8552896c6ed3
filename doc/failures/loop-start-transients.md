# Loop bench starts with slow drifts

The loop bench starts from a DC operating point in which the oscillator does not run. Once it
runs, two slow transients follow at the typical corner: vddvco falls by about 14 mV over 12 ns
while the LDO takes up the changed load, and vctrl rises by about 10 mV over 6 ns with both
pumps off while the varactors' channel nodes settle to their new average. With 1.16 GHz/V of
supply pushing the first one alone moves the oscillator by about 16 MHz. The bench waits three
reference periods before it measures the free-running frequency and enables the pump, and
that is not enough: in the ten cycles that follow the oscillator is still about 4 MHz off at
tt and 6 MHz at fast, and the phase error grows to 30 ps at every corner (lock_tt and
lock_corners are open). The fix is at the cause: less supply pushing (see
`vco_core-supply-pushing.md`), a faster LDO recovery, and a longer pre-roll once a run costs
less than the present 40 CPU minutes a corner.
