# Settling run ends 6 ps from the sampler's timed zero

The settling run used to measure its errors against a zero timed in an open-loop run with the
pump off: the rising crossing of smp at half the supply less the hold capacitors' last falling
crossing while they track. Started 12 ps from that zero, the loop settled within about 25
reference cycles, but to 6.2-6.6 ps rather than to zero (final_error_ps 6.425 at tt and 6.031 at
fast, `signoff sim` of the settle bench before the change). The first loop's blocks gave the
same picture with 5.8 ps.

The timed zero is not where the pump's charge balances. To find where it does, the bench now
holds vctrl at the lock value behind a probe source, so that the behavioural oscillator keeps
its phase, and runs the open loop with the pump on at four oscillator leads, 4 and 12 ps either
side of the timed zero. The pump's charge per reference cycle is read from the probe's current
and settles within three cycles of the pump turning on. A cubic through the four charges gives
the lead at which the charge is zero.

| corner | timed zero (ps) | charge zero (ps) | offset (ps) | charge slope (fC/ps) |
|---|---|---|---|---|
| tt | 42.11 | 48.93 | 6.82 | -0.45 |
| fast | 46.24 | 52.65 | 6.41 | -0.60 |

Leads are the behavioural oscillator's phase offset in the settle deck. The tt zero is from the
settle bench with the cubic (`signoff sim` at tt), the fast one from `signoff sim` of the settle
bench at fast. A hand run of the same deck at each zero gave 0.0002 fC a cycle at tt and -0.044
fC at fast, so the fast zero is 0.07 ps high. A straight line between the two runs around the
zero missed it by 0.26 ps at tt (49.19 ps), which is why the cubic is used.

Most of the offset is the sampler's. The held difference at the pump's inputs crosses zero at a
lead about 7.5 ps above the timed zero at tt (the four bench runs), so the value the samplers
hold is not the one at smp's mid-edge that the timing assumes. The instant at which the T-gates
really turn off was not measured. The pump moves the zero back by about 0.6 ps, since its charge
is zero with 18 mV of held difference still at its inputs (tt hand run at the charge zero). The
held difference itself was tried as the reference before, at the first edge with the pump on. It
read 21.3, 7.2, 4.5 and 3.5 ps over the first four edges against 12.0, 11.9, 11.4 and 10.7 ps
from the oscillator's phase, because the isolation switches share charge with the previous
cycle's value, so it cannot serve in the closed loop.

The settling run now starts 12 ps from the charge zero, and its errors are measured against it.

| corner | start (ps) | final (ps) | wander (ps) | frequency (ppm) | run |
|---|---|---|---|---|---|
| tt | 11.943 | -1.027 | 0.644 | 6.97 | `signoff sim` of the settle bench with the cubic |
| fast | 11.952 | -0.795 | 0.680 | 7.18 | `signoff sim` of the settle bench with the cubic |

Note that the loop undershoots to -1.4 ps (tt) and -1.5 ps (fast) 21-27 cycles after the start
and comes back at 0.03-0.04 ps a cycle over the last 20 cycles. This is the slow tail of the
filter's zero at 1 MHz. It sets the final error and takes the wander and frequency figures to
about 0.7 ps and 7 ppm, against 0.29 ps and 3.1 ppm when the run started only about 5 ps from
the real zero. A hand run of the same tt deck for 100 reference cycles, with the bench's fits
and charge zero, came back to -0.03 ps at its last cycle, with a mean of -0.08 ps and 0.12 ps
peak-to-peak over its last 20 cycles, so the loop does settle on the charge zero.

A dead or inverted pump is refused at the charge runs: the charge must fall as the lead grows
(for a positive oscillator gain), by at least 0.02 fC/ps, and change sign between two runs. At
the slow corner the bench still stops before these runs, because div30 does not count behind c2c
there and there is no divider to fit.
