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

With buffer B re-biased (saturated tail, replica bias) and loaded by the samplers alone, the track bandwidth follows the buffer's common mode at slow. Figures from `signoff sim` of the sspd bench, or a hand run where it says so.

| attempt | buffer | common mode at slow | slow | tt | fast |
|---|---|---|---|---|---|
| 6 | 3 mA, 300 ohm | 0.722 V | 11.1 | 16.3 | 23.4 |
| 7 | 3.6 mA, 220 ohm | 0.768 V | 13.5 | 19.4 | 27.5 |
| 8 | 3.6 mA, 240 ohm (commit 89fd04a) | 0.738 V | 11.8 | 17.3 | 24.7 |
| 9 | 4.4 mA at slow, 240 ohm (hand run) | 0.676 V | 8.2 | | |
| 10 | attempt 8 with the samplers AC-coupled (400 fF) at 0.72 of VDD | 0.82 V at the samplers | 10.95 | 15.3 | not run |
| 11 | quarter-size compensation devices, buffer B at 3.3 mA | 0.764 V | 16.4 | 23.7 | 33.7 |

Attempt 11 meets the row at every corner but was not kept: the held common mode rose to 0.939 V at tt and the pump's linear range fell to 0.192 V against 0.3 V, as the failure note on the compensation devices' capacitance describes. In attempt 10 the figure, read against buffer B's output, loses the coupling ratio of 0.9, and the switches' extra drive at 0.82 V did not make up for it. A common mode high enough for 15 GHz at slow (about 0.8 V) leaves the buffer too little drop for the held amplitude row, which attempt 7 already misses at tt (0.329 V). The two rows pull the same resistor in opposite directions with this sampler.


## Drawn sampler

The drawn sampler (layout/sspd.py) is simulated through Magic's extraction, which gives the first
shorted compensation device on each hold net the net's whole Metal1 area as junction area, as the
failure note on the extraction's junction area describes. Figures are from `signoff sim` of the
sspd bench at tt with the sampler's layout and `parasitics = "c"`.

| attempt | hold wiring | hold net Metal1 given as junction area | tt | commit |
|---|---|---|---|---|
| 12 | Metal1 bar below the devices | 11.46 um2, 103.6 um | 12.3 | 662714a |
| 13 | Metal2 bar, output bar on Metal2 beside it | 6.72 um2, 87.6 um | 13.2 | working tree between 662714a and b72f59a |
| 14 | Metal2 bar, output bar on Metal3, clock lines 0.7 um apart | 6.72 um2, 87.6 um | 13.4 | b72f59a |
| 15 | attempt 14 with the hold bar over the switches' own strips | 5.70 um2, 74.8 um | 13.8 | 81e3f82 |
| 16 | attempt 15 with the main and dummy hold bars 1.5 um apart | 5.70 um2, 74.8 um | 13.9 | d5e3492 |

The slow and fast corners were not run on the extraction. The kit's strips alone carry about
4.9 um2 of Metal1 on each hold net, so the extraction cannot reach the schematic's 17.3 GHz by
routing. With the shorted devices' source area set to their drain area by hand, attempt 16 gives
16.9 GHz at tt.
