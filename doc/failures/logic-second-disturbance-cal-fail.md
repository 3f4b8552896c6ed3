# A second disturbance ends in CAL_FAIL

`retried` was cleared only by a restart. A disturbance that needed the second band search used
the one retry for good, so the next identical disturbance ended in CAL_FAIL (the first relocked
at 37.7 us, the second failed at 50.6 us).

The sequencer now clears `retried` once LOCKED has held one whole count window. The case
two_disturbances stops the oscillator for 12 us in LOCKED twice. Each time the re-check reads
empty windows and ends at the top band, the helper loop times out, and the retried band search
must relock. It also checks that `retried` is clear 3 us after each lock.
