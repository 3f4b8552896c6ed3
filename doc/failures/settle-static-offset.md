# Settling run ends 6 ps from the sampler's timed zero

At the typical corner the settling run starts 12 ps from the sampler's zero, as measured in its
open-loop run, and settles within about 25 reference cycles, but to 6.2-6.6 ps rather than to
zero (final_error_ps 6.43, wander 0.29 ps, frequency error 3.1 ppm). The first loop's blocks
gave the same picture with 5.8 ps.

The zero is timed: the rising crossing of smp at half the supply less the hold capacitors' last
falling crossing while they track. The T-gate samplers do not open at smp's mid-edge, so where
the switches really hold zero lies some picoseconds away from the timed zero, and a correct loop
settles there. The held difference at the pump's inputs was tried as a reference instead, at
the first edge with the pump on. It read 21.3, 7.2, 4.5 and 3.5 ps over the first four edges
against 12.0, 11.9, 11.4 and 10.7 ps from the oscillator's phase, because the isolation switches
share charge with the previous cycle's value, so it cannot serve as the zero either.

The row settle_final stays open. The fix is a zero taken from the held charge itself: an
open-loop run at two phases a few picoseconds either side of the timed zero, interpolated to
where the pump's charge per cycle is zero.
