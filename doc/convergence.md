# Loop bench time step

The loop bench runs the whole transistor deck at 100 time steps a VCO cycle. The choice rests on
one check at the typical corner: the same deck, netlist and start, run with `benches/loop.py
--steps 200` against the bench's own 100 steps, on 2026-12-21 with the schematic netlist in
which the filter's own C2 is 0.4 pF. Both pairs of runs fold past a quarter period eight cycles
after the step (see `doc/failures/loop-frequency-drift-after-start.md`), so the comparison is
made on the errors at every sampling edge rather than on the correction.

| figure | 100 steps | 200 steps |
|---|---|---|
| error at the first edge (ps) | -0.25 | -0.25 |
| error at the step, +10 ps run (ps) | 0.48 | 0.45 |
| error 13 edges in, +10 ps run (ps) | -56.45 | -56.72 |
| half difference at the step (ps) | 10.106 | 10.106 |
| half difference 10 edges after the step (ps) | 9.109 | 9.137 |
| largest change of the half difference (ps) | | 0.028 |
| frequency at the end (MHz) | 5993.213 | 5993.176 |
| vddvco at the end (V) | 1.00443 | 1.00443 |

The error drifts apart by 0.27 ps over 13 reference periods, which is a 37 kHz difference in
the oscillator's frequency, and the half difference, which the correction is taken from, moves
by at most 0.03 ps. Each 200-step run took roughly twice the 100-step run's time.

The check was made before the start of the whole deck was mended, and it was not repeated
after. The blocks and the time step are the same, and only the initial conditions differ.
