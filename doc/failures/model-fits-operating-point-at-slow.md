# Oscillator fits lose an operating point at slow

In the clean-clone CI run of commit e20d12e the model bench stopped at the slow corner after
179 CPU seconds. Its band table runs four oscillator points in one ngspice session, with a reset
between them. After three points, source stepping failed on the fourth (band 14, tail 7, a
singular matrix at the bias block's buffer_zero node) and the transient fallback gave up with a
time step too small. The same failure came back in the noise budget's cycle runs.

## Cause

Source stepping alone, which every deck's preamble asks for, does not always find the operating
point of the AC-coupled core with its common-mode loop and the vbn filter at ss, 1.14 V and
105 °C. Run alone in a fresh session, with gmin stepping allowed, each of the four points
converged.

## Fix

`spice.run` runs a deck whose operating point fails once more with gmin stepping allowed, and
`fits.run_vco` runs a failed session again a point at a time. The model bench at slow then ran
to its end (hand run with the CI run's header and netlist, 2026-12-21 19:25 UTC): loop bandwidth
3.48 MHz, phase margin 58.4°, cold start 15.66 µs, every model row met.
