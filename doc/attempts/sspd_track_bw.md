# Sampler track bandwidth (row sspd_track_bw)

The row asks for at least 15 GHz of small-signal track bandwidth, read as the -3 dB frequency of the hold capacitors' difference over cmlbuf B's output difference, with the sampler tracking at the buffer's own operating point. It is met at tt and fast and missed at slow.

| attempt | sampler | slow | tt | fast | run |
|---|---|---|---|---|---|
| 1 | T-gate 8/2 um with half-size compensation, 10 fF hold capacitors | not run | 11.4 | not run | first-cut sspd bench, switch alone behind an ideal source |
| 2 | T-gate 14/4 um, 5 fF hold capacitors | 12.0 | 15.6 | not run | hand runs of the sspd bench |
| 3 | T-gate 18/4 um, no drawn hold capacitor | 14.1 | not run | not run | hand run of the sspd bench, earlier buffer bias |
| 4 | T-gate 22/5 um, no drawn hold capacitor | 14.4 | not run | not run | hand run of the sspd bench |
| 5 | attempt 3 with the buffer as it stands | 11.9 | 15.6 | 21.6 | `signoff sim` of the sspd bench |

Figures are in GHz. A PMOS-only sampler reached 20 GHz at tt but lost a quarter of the held amplitude, as described under the failure note on the PMOS sampler. Attempt 4 raised the slow figure only by 0.3 GHz and lowered the held amplitude there from 0.257 to 0.245 V, because the wider switches load the buffer. Attempt 5 is lower at slow than attempt 3 because the buffer's common mode fell from 0.79 to 0.74 V when its current rose, which leaves the PMOS switches less drive.

The hold capacitance is now only the switches' own, about 20 fF a node. kT/C on 20 fF is 0.45 mV rms a side, under 25 fs of timing a sample at the planned K_PD, and the switches' charge is taken back by the compensation devices, so a drawn 50 fF capacitor buys nothing here and costs a factor of two in bandwidth.
