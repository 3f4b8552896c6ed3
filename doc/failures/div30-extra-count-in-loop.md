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

The likely cause is the samplers' kickback on cmlbuf B's outputs, which c2c shares, reaching the
converter's output when a sampling edge falls near a ck edge, so that a TSPC stage takes a runt
pulse. Neither that nor a fault in a div23 cell's swallow has been shown by a run yet. The next
step is a divider deck driven from the loop's own tank and sampling waveforms, with ck and each
stage's output saved, and then a fix in c2c or the first stage.
