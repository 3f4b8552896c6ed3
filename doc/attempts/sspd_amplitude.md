# Held amplitude from cmlbuf B (row sspd_amplitude)

The row asks for a single-ended amplitude A = K_PD/2 of 0.3325 to 0.3675 V at the loaded hold capacitors, read from the slope of the held difference 10 degrees either side of the lock point. It is met at tt and missed at slow and fast. Every figure below comes from the sspd bench (benches/sspd.sp, cmlbuf B from a 6 GHz source behind 50 ohm, with the dummy samplers, the pump and c2c in place, biased by cgm_bias) unless it says otherwise.

| attempt | buffer | sampler | slow | tt | fast |
|---|---|---|---|---|---|
| 1 | first cut: 16 um pair, gates from a replica near 1.15 V, 30 tail units of W/L 4, 340 ohm | T-gate 8/2 um, 10 fF | 0.21 | 0.253 | 0.285 |
| 2 | gates at 0.97 of the output common mode, 32 um pair, 50 local tail units of W/L 32, 244 ohm | T-gate 18/4 um, no drawn capacitor | not run | 0.328 | not run |
| 3 | gates lifted a quarter of the way from the common mode to VDD, 40 units | T-gate 18/4 um | 0.254 | 0.317 | not run |
| 4 | as attempt 3 with 44 units (the design as it stands) | T-gate 18/4 um | 0.265 | 0.337 | 0.397 |

Attempt 1 is K_PD/2 from the first loop's figures (0.42 to 0.57 V/rad with an ideal 0.35 V source ahead of the sampler). Attempts 2 and 3 are hand runs of the bench at the named corners, and attempt 4 is `signoff sim` of the sspd bench.

The spread has two causes. The buffer's supply current moves from 3.15 mA at slow to 4.65 mA at fast against 3.85 mA at tt, which is more than the rppd spread that the load resistors cancel, and the sampler's large-signal tracking falls at slow because the PMOS switches see less drive at the lower common mode. In attempt 2 the tail node fell to 0.08 V and the tail was in triode. Attempts 3 and 4 keep it above 0.14 V. The conducting pair device still enters triode at each peak. A smaller spread would need the tail reference itself held to a few percent over corners and a sampler with more drive at the slow corner than a 1.14 V clock gives.

## Saturated tail and replica bias

The tail was then re-mirrored into units of W/L 206 that stay saturated at slow, and the pair biased from a replica on an rppd, so the buffer's current is the bias block's vref/R copy at every corner. Buffer B's loads are now the sampler and its dummy alone (c2c and div2 moved to their own buffer). Every figure is from `signoff sim` of the sspd bench, or a hand run of the same deck where it says so.

| attempt | buffer | slow | tt | fast |
|---|---|---|---|---|
| 5 | 30 units (3 mA), 300 ohm, 30 um pair | 0.259 | 0.322 | 0.378 |
| 6 | 36 units (3.6 mA), 220 ohm, 36 um pair | 0.274 | 0.329 | 0.373 |
| 7 | 44 units (4.4 mA), 180 ohm, 44 um pair | 0.287 | 0.341 | not run |
| 8 | 36 units, 240 ohm, 64 um/1 um local PMOS mirror (commit 89fd04a) | 0.276 | 0.339 | 0.390 |
| 9 | attempt 8 with 44 units at slow only, a stand-in for a tail current that does not fall with the rppd sheet (hand run) | 0.306 | | |
| 10 | attempt 8 with 128 um/1 um local PMOS mirror, which copies the ib line within 1 % | 0.279 | 0.344 | 0.396 |
| 11 | attempt 8 with the samplers AC-coupled (400 fF) from buffer B at 0.72 of VDD | 0.269 | 0.306 | not run |
| 12 | quarter-size compensation devices in the sampler, 33 units (3.3 mA) | 0.304 | 0.348 | 0.381 |

The tail headroom row holds at every corner in attempts 5 to 8 (80 to 143 mV). The slow figure stays near 0.84 of tt whatever the current and load. The buffer's own amplitude moves only -8 % and +7 % around tt, but its output pole near 6.5 GHz and the pair's partial switching are both weaker at slow, and the sampler passes 0.87 of the buffer's amplitude at slow against 0.98 at tt. Attempt 9 shows that more current at slow does not close the gap, because it lowers the buffer's common mode (0.68 V) and with it the PMOS switches' drive (8.2 GHz of track bandwidth). Attempt 10 raises every corner together. Attempt 12 narrows the spread and meets tt, but it lifts the held common mode by 114 mV and the pump's linear range falls below its row, so it was not kept. In attempt 11 the samplers' higher common mode did not make up for the 0.9 coupling ratio, and the held amplitude over the buffer's fell to 0.83 at slow. Meeting the row at every corner needs an amplitude that does not depend on the sampler's drive, for example a sampler input at a common mode of its own or an amplitude loop on buffer B, which is a change of the plan.


## Drawn sampler

On the drawn sampler's extraction at tt (`signoff sim` of the sspd bench with the sampler's
layout) the amplitude was 0.281 V with the hold bars on Metal1 (commit 662714a), 0.288 V with
them on Metal2 and the isolated outputs on Metal3 (commit b72f59a), 0.294 V with the hold bar
over the switches' own strips (commit 81e3f82) and 0.298 V with the main and dummy hold bars
1.5 um apart (commit d5e3492), against 0.339 V on the schematic. Buffer B's
amplitude fell from 0.345 to 0.340 V under the drawn input wiring. The slow
and fast corners were not run on the extraction.
