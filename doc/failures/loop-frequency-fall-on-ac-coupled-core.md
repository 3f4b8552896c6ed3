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

Not shown yet. vctrl moved the wrong way to explain the fall, and the core's static pushing of
+42 MHz/V turns vddvco's 13 mV dip into about half a megahertz. The frequency, though, follows
vddvco in time: both fall for 20-25 ns after the start and come back together by 50 ns. In the
whole deck en_div rises 20-70 ps after the start and turns on div2cml's tail, while the
oscillator run that gives the deck its starting state runs with en_div low. A disturbance of
cgm_bias's outputs when the divider's tail turns on would move both vref, which the regulator
follows, and vbn, whose gain the vco bench puts at +1314 MHz/V, so that 45 mV on vbn would give
the 60 MHz seen. Neither vref nor vbn was saved in the run, so this is not yet checked.

## Next

Save vref, vbn and ib_cml in a 30 ns whole-deck run with the pump off. If they move when en_div
rises, run the oscillator run with the divider chain enabled, so that the deck starts from the
bias block's running state, or hold div2cml's tail mirror so that its enable does not kick the
ib_cml line.
