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

Not found yet. vctrl moved the wrong way to explain the fall, and vddvco's dip of 13 mV times the
core's +42 MHz/V of pushing gives about half a megahertz. The fall takes about 20 ns, which is
the order of the AC-coupled gates' bias time constant (5 kohm with 1.0-1.35 pF) and of the core's
common-mode loop, so the likeliest cause is that the oscillator run's averages do not start those
nodes at their running levels in the whole deck. A run of the whole deck with the pump off, every
node saved, would show which node moves.
