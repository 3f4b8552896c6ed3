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
