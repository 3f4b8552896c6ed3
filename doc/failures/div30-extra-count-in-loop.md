# div30 counts 32 in some periods of the whole loop deck

In the clean-clone CI run of commit 76d82d6 the loop bench at tt gave a divider count of
30.215 over the ten cycles' whole periods (row divide_tt, 29.99 to 30.01). Read from the two
stepped runs' waveforms, div30's output periods held these VCO cycles:

| run | periods from the divider's start |
|---|---|
| +10 ps | 32.01, 29.99, 30.01, 31.93, 30.01, 29.99, 30.01, 29.99, 30.01, 29.99, 30.01, 29.99 |
| -10 ps | 32.01, 29.99, 30.01, 29.99, 30.01, 29.99, 30.01, 29.99, 31.96, 32.05, 32.01, 31.99 |

The first period is the divider's start-up and lies before the counted window. The others are
real output periods of 5.32 ns, two VCO cycles long. The divider bench, with the same cmlbuf B,
sampler, dummy, c2c and div30 but a clean tank source, counts 29.985 to 30.012 at tt, and a hand
run of the loop bench at tt with one vctrl trim fewer (vctrl 0.5512 V against 0.5504 V) counted
29.9989. The two stepped runs are the same deck up to the reference step, so what differs at the
extra counts is the timing of the sampling edges against the divider's own edges.

The -10 ps run of that CI deck was run again by hand with ck and every stage's output saved,
and gave the same periods. ck held one VCO cycle a period and clk1, div2's output, two, with
no odd period over the whole run, so c2c and div2 count right, and the sampler's kickback does
not make them miscount. The extra two cycles come from the div23 chain, which divided clk1 by 16 instead
of 15 in each of the last four output periods, so one cell added a cycle that its modulus input
did not ask for. Which cell, and why only in the whole deck, has not been found yet. The next
step is the same deck with every div23 cell's modulus nodes saved, then a fix in the cell and a
divider bench case that reproduces it.
