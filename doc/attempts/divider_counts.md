# divider_counts: div30 at 5.5 to 7.0 GHz at the slow corner

The row asks div30, clocked through c2c from cmlbuf B, to count 30 in every output period of a 60-cycle window at 5.5, 6.0, 6.5 and 7.0 GHz at every corner. It is met at tt (29.985 to 30.012) and fast (29.989 to 30.009). At the slow corner (ss, 1.14 V, 105 C) no attempt counted 30 at any of the four frequencies. The VCO reaches 6.65 GHz there, so the chain must count beyond that.

The clock sets the limit first. Behind c2c, whose ck swings only from 24 % to 76 % of VDD at 7 GHz at that corner, div2 divides by 3 from 5.5 GHz up. From a clean clock driven through an inverter, div2 and the div23 cells count 30 at 6.0 GHz and not at 6.5 GHz, and the div23 cells alone count 15 to 3.7 GHz (hand runs).

| attempt | what was tried | slow corner figure | run |
|---|---|---|---|
| 1 | div2 as the div23 toggle flip-flop without its swallow branch, q_bar buffered by two inverters; c2c output inverter AC-coupled and self-biased (2/5 um) | div2 divides by 3 to 5 from 5.5 to 6.5 GHz; ck 0.15 to 1.03 V at 5.5 GHz | hand runs of cmlbuf B, the sampler, c2c, div2 and one div23 cell |
| 2 | div2 buffered from latch through three inverters; c2c output NMOS 2.5 um; div23 modulus output pair 0.45 um for 3.5 GHz at slow | 48.93 at 5.5 GHz, no output edge in the window (61.0) at 6.0 to 7.0 GHz | divider bench, slow |
| 3 | attempt 2 with the div23 modulus input stage at 1.5 um, as built | 49.998 at 5.5 GHz, 61.0 at 6.0 to 7.0 GHz | divider bench, slow |

Beside these, about twenty sizings of div2's loop were run from a clean clock at the slow corner, and none toggled at 7.0 GHz. The c2c stage variants tried for a full-swing ck are listed in the attempts on c2c_high.

The row stays unmet at the slow corner with its best figure, 48.93 at 5.5 GHz and no count above it (divider bench, slow). The case for a current-mode divide-by-2 ahead of div30, with the fixes the plan's review found it needs, is in "Case for a CML divide-by-2 in front of div30".

## The current-mode front stage

A two-level CML divide-by-2 (div2cml) now takes the oscillator from its own buffer, cmlbuf C, and c2c converts its 2.75 to 3.5 GHz output for a divide-by-15 of the three div23 cells. This departs from the specification's TSPC divider for the reason above. The bench drives cmlbuf C from the same tank stand-in, loads the chain with div4 and the pfd's flip-flop clock input, places estimated wire loads on every divider node and counts a window of 20 output periods.

| attempt | what was tried | slow corner figure | run |
|---|---|---|---|
| 4 | div2cml, the new c2c and div15 with the div23 cells as before | 30.013 at 7.0 GHz, but the first cell's m_bar spent 94.6 % of a clock period at mid-level and div15 counted 15 only to 3.725 GHz | hand runs, slow |
| 5 | attempt 4 with the modulus output stage at 0.8 um, its precharged stage at 1.2 um, the toggle stage's discharge paths at 1.6 and 2 um | 30.011 to 30.014 from 5.5 to 7.0 GHz | divider bench, slow, signoff sim at commit f5bb60b |

The row is met at slow and tt with attempt 5 (30.009 to 30.011 at tt, same bench).
