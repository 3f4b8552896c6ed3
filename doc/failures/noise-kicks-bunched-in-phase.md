# Noise budget kicked the oscillator at one part of its cycle

The first hand run of benches/noise/bench.py at tt gave 49.7 ps of oscillator jitter, a hundred
times the other terms. Its 16 kicks were timed for 6.000 GHz, a sixteenth of a cycle apart, but
band 9 ran at 5.944 GHz. The phase step between kicks was then 8.06 × 0.9907 cycles, so all
sixteen landed within 72 degrees of each other. The sensitivity read there was all of one sign,
and its fitted mean turned the oscillator's flicker noise into a large close-in term.

The budget now runs the free-running oscillator first, reads its frequency, and times the kicks
from that. The next hand run at tt spread the kicks from 9 to 347 degrees, the sensitivity
changed sign twice per cycle as a tank's should, and the oscillator's share fell to 0.13 ps. The
budget also stops with an error when the kicks leave more than 100 degrees of the cycle
unsampled.
