# div30 counts 32 in some periods of the whole loop deck

In the clean-clone CI run of commit 76d82d6 the loop bench at tt gave a divider count of
30.215 over the ten cycles' whole periods (row divide_tt, 29.99 to 30.01). A hand rerun of the
-10 ps deck with every stage saved showed that ck and clk1 counted right, and that the first
div23 cell (x2) swallowed twice in some clk2 periods, so the chain divided clk1 by 16.

## Cause

The first cell samples its modulus input mi (mod2, from x3) on the clk1 edge after the one on
which its own output rises. mod2 changes after that output edge, x3's clock-to-mo delay and the
three-inverter output buffer, about 285 ps in all at tt, against a clk1 period of 286 to 364 ps
from 7.0 to 5.5 GHz, so mi fell just ahead of the sampling edge. m_latch was left between 0.2 and
0.6 V, m_dyn and m_bar followed at mid levels, mo came out as a runt, and a_bar sat near 0.5 V for
up to two clk1 cycles before it resolved one way or the other. Which way depended on the few
picoseconds by which the sampling clock's kickback moved the edges, so the deck counted 16 in
some periods and 15 in others. The divider bench showed the same hazard at tt. There mi changed
3.0 % (7 GHz) and 7.9 % (6 GHz) of a clk1 period from the sampling edge, and a node of the cell
spent up to 95 % of a period between 25 and 75 % of VDD.

## Fix

Each div23 cell now drives the next cell's clock from a four-inverter buffer, so that o rises with
a_bar. The next cell then steps on the edge where this cell samples mi, and its modulus output
changes about one clk1 period later, half way between two sampling edges. This adds one clk2
period of latency to the modulus path and leaves the ratio at 15, because each cell still sees mi
high on exactly one sampling edge per output period. The output of div30 is now high for 4 of
the 15 clk1 cycles instead of 7.

Two more changes were needed on the way. The buffered output, which gated the modulus
flip-flop, follows the dip on a_bar at a swallow and pulled m_latch half way down, so the gate is
now a_latch, which is high only in the low phase before a sampling edge. At fast and 7 GHz
m_latch then sagged to 0.87 V in the high phase while m_dyn discharged, so a 0.3 um keeper
driven by m_dyn now holds it high.

## Margin and counts

The divider bench also prints the first cell's margin: the shortest time from a change of mi to a
sampling edge (div_modulus_slack_pct) and the longest time any of a_bar, a_dyn, m_latch, m_bar and
mo spends between 25 and 75 % of VDD (div_mid_level_pct), both in nominal clk1 periods of two
input cycles. A cell whose a_bar stops toggling counts as undecided for the whole window. The
window opens at 12 ns, because the new chain gives its first output edge 42 to
47 input cycles after the enable, which the old 2 ns opening counted as a long period. The table
gives the worst period, slack and mid level (%) from hand runs of the divider bench on
2026-12-21 (signoff sim, 09:28 UTC for the old cell with the 2 ns opening, 09:59 to 10:30 UTC for
the new one).

| corner | 5.5 GHz | 6.0 GHz | 6.5 GHz | 7.0 GHz |
|---|---|---|---|---|
| tt, old cell | | 30.0096, 7.9, 95.4 | | 30.0123, 3.0, 71.8 |
| tt | 30.0084, 92.0, 13.6 | 30.0091, 98.6, 14.8 | 30.0095, 90.3, 15.8 | 29.9764, 81.9, 16.9 |
| fast | 29.9929, 67.5, 10.4 | 30.0078, 73.7, 11.2 | 30.0080, 79.8, 12.1 | 30.0172, 85.9, 13.0 |
| slow | 44.946, 129.6, 19.7 | 58.327, 0, 146.4 | 61.0, 0, 902.1 | 61.0, 0, 1485.7 |

The clean-clone CI run of commit 84d67cd gave the same figures for the new cell at every corner
and frequency.

The longest mid level left at tt and fast is the dip on a_bar at a swallow. At the slow corner
and 5.5 GHz div2 divides by 3 behind c2c (2.9 to 3.1 input cycles a clk1 cycle), and the chain
counts 15 clk1 cycles a period with either cell, so both give 45 input cycles a period. The old
cell prints 40.011 there in the same bench, a span from the window's opening to its first edge.
Above 5.5 GHz div2 gives no usable clk1 at slow, and the slow rows stay listed misses. The c2c
bench is unchanged at tt and fast (92.6 and 99.0 % high level), because div23 does not load ck.

At the ff_hot_low and tt_wcs crossings at 7 GHz every period counted 30, and the worst was 30.050
and 30.045 (slack 90.6 and 81.6 %, mid level 16.4 and 16.9 %). In both runs one output edge came
7 ps late and the next period was short by as much. That is close to the row's 0.05 limit, and
the cause of that edge shift has not been found. The old cell did not swallow at all at
ff_hot_low (see "div23 never swallowed at ff and 105 C").

A hand rerun of the loop bench's -10 ps deck at tt (the CI deck of commit 76d82d6, 10:00 UTC) with the new cells counted 15 clk1 cycles in
each of its six output periods, 29.990 to 30.010 VCO cycles a period and 29.9997 over the whole
periods, with a slack of 98.7 % and a mid level of 14.7 % (a_bar). The same deck with the old
cell gave 15, 15, 16, 16, 16 and 16 clk1 cycles (31.334), a slack of 7.7 % and a mid level of
101.5 %. The +10 ps deck was not rerun by hand. In the clean-clone CI run of commit 84d67cd the
loop bench counted 29.9988 at tt and 29.9991 at fast over the ten cycles' whole periods.

## The margin rows and a planted slip

The modulus slack row catches a cell whose modulus input lands near its sampling edge, which
the count row misses. With the last output inverter fed from o_second instead of o_third (a one-name
slip that inverts o), a hand run of the divider bench at tt read a modulus slack of 0.4 % at
6 GHz and 10.1 % at 7 GHz, while divider_counts still read 29.991 and 29.988. The slip is not a
planted fault in CI: the slack row already fails at the slow corner, where div2 gives the cell
no usable clock, so sign-off cannot count it as caught.
