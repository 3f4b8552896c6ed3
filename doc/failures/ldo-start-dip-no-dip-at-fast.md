# Regulator bench refuses a start without a dip

In the clean-clone CI run of commit e20d12e the ldo bench stopped at the fast corner with "the
supply is still at its lowest at the end of the run", so no ldo row had a figure there. With the
AC-coupled core at tail code 7 the core draws 4.24 mA before it starts, and its start lifts
vddvco by about 6 mV, which then returns to 0.4 mV below its level at the kick by the end of the
40 ns run. The measure took that 0.4 mV as a dip cut short by the end of the run.

## Fix

A run whose supply never falls more than the settling band (1 mV) below its level at the kick
has no dip to be cut short in, so the measure reads its small dip wherever the lowest point
lies. A run that ends in a deeper dip still fails. The bench at fast then gave a dip of 0.37 mV
(hand run with the CI run's header and netlist, 2026-12-21 19:22 UTC).
