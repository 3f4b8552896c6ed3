# Whole loop falls 60 MHz after its start on the AC-coupled core

With the AC-coupled core, the vbn replica and the divider chain of cmlbuf C, div2cml, c2c and
div15 in the top level, the loop bench at tt chose band 11 and tail code 0 (search 8:125 12:129
10:127 11:128, trim through every code to 0, re-check 11:128) and trimmed the whole deck to
6.00001 GHz at vctrl 0.3866 V in its 2.3 ns probe runs. In the stepped runs the oscillator then
fell from 5.9997 GHz in the first 5 ns to 5.9408 GHz 25 ns after the start, while vctrl rose
from 0.384 to 0.403 V and vddvco dipped from 1.006 to 0.993 V and came back. The loop has no
frequency acquisition once the helper pump is off, so the phase error slipped through the whole
VCO period (from -66 to +75 ps between two cycles), the ratio read 29.8135 and the bench gave no
correction, drift or agreement. The divider counted 30.0033, power was 29.049 mW and vddvco
1.0022 V (hand run of the loop bench by `signoff sim` at tt on commit 496125a, 2026-12-21
17:18-17:59 UTC, cpu_s 2108.4).

At slow the same bench stopped at its oscillator run, whose operating point ngspice found
only by a pseudo-transient that drops the initial conditions, which the bench refuses (hand
run on commit 1c2b3b4 with the blocks of 496125a, 17:45-17:55 UTC).

## Cause

The stepped run was repeated for 30 ns with the bias lines saved (the same deck with more nodes
saved, hand run at tt, 18:01-18:05 UTC). vref stayed at 0.601 V, ib_cml at 0.684 V and vvar at
0.888-0.890 V, but vbn rose steadily from 0.6592 to 0.6782 V over 27.5 ns while the frequency fell
from 5.9992 to 5.9410 GHz and vddvco from 1.0054 to 0.9924 V. The core's NMOS gates are AC-coupled
to the tank and biased from vbn through their rppd resistors, so any DC current that the gates'
swing rectifies flows into the vbn line (this run does not separate that path from others), and
vbn's two-stage filter (104 kohm and 5.4 pF a stage, about 0.56 us each)
carries it to its running level over microseconds. The oscillator run of 30 ns that starts the
whole deck leaves vbn far from that level, and the deck goes on drifting: more core current as vbn
rises, vddvco sagging under it, and the frequency falling about 3 GHz for each volt of vbn, more
than the vco bench's static +1.31 GHz/V, because vddvco falls at the same time.

## Next

Start vbn's filter nodes at their running level, as the bench starts the varactor nodes: measure in
short runs how far vbn moves from the kick and extrapolate its settling with the filter's own time
constants, or run the bias block's filter to its running level in a cheaper run of the oscillator
alone. The settling of vbn over microseconds after the core starts also moves the oscillator by
tens of megahertz in the chip, after band search has started; that is a question for the core's
bias, not for the bench.
