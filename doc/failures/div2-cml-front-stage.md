# Case for a CML divide-by-2 in front of div30

This note makes the case for replacing the TSPC divide-by-2 at the head of div30 with a current-mode divide-by-2. Nothing described here is built. The change departs from the specification's TSPC divider and must be reviewed before it is adopted.

## Why TSPC falls short at the slow corner

The VCO reaches 6.65 GHz at the slow corner and 6.71 GHz at ss and -20 C, so div30 must count 30 beyond that. Even from a clean clock driven through an inverter, the TSPC chain falls short there. div2's loop toggles to 6.8 GHz when the clock is high for 55 % of the period, but its output clock is then high for only 21 % of its period and reaches 0.81 V, and div2 with the three div23 cells counts 30 at 6.0 GHz and not at 6.5 GHz (hand runs). An inverter driving one other inverter takes 37 ps at ss, 1.14 V and 105 C, and a 7 GHz half period is 71 ps.

c2c cannot supply a clean clock there either. Its ck swings between 24.3 % and 76.3 % of VDD at 7 GHz at the slow corner (c2c bench), and div2 divides by 3 behind it from 5.5 GHz up (hand run). The attempts on both blocks are listed in the attempts on the rows divider_counts and c2c_high.

The rest of the chain does not need the change. Behind a clean 3.5 GHz clock the three div23 cells count 15 up to 3.7 GHz at the slow corner (hand run).

## What a CML stage needs

A CML divide-by-2 clocked from cmlbuf B moves the rail-to-rail conversion to 3.5 GHz, where c2c has four inverter delays in each half period. The review of the plan found that it is not a drop-in stage, and each of these items must be in the design:

| Item | Reason |
| --- | --- |
| Its own cmlbuf (3.6 mW more) | Its clock gates add 10 to 40 fF to the sampler's nodes, which lowers the sampled amplitude by 6 to 22 % and the loop crossover below 3 MHz |
| AC-coupled or two-level clocking of its latches | At 1.14 V the clock pair's gates sit at 0.79 V at each crossing and the tail leaves saturation, worst at -20 C |
| Tail held off while amp_ok is low | With the VCO silent it free-runs near 3 GHz, band search sees a heartbeat and counts 112 to 140, and the silent-VCO case takes 25 us to reach CAL_FAIL |
| Differential first stage in c2c | c2c would get about 0.3 V peak to peak, single-ended, at 3 to 3.5 GHz |
| A divide-by-15 bench to 3.6 GHz at ss at -20 C and 105 C | The div23 chain then sets the top of the range |
| The departure from the TSPC divider recorded with its reason | The specification names a TSPC divider |

## What it leaves open

div30's port list stays the same if the stage is placed inside it, but c2c's input moves from cmlbuf B to the new stage, so the top level and the divider bench change. The power budget grows by the buffer and the latch tails, about 5 mW in all. The ratio row divider_counts and the c2c rows keep their limits and would then measure the new chain.

## Built

The stage is now built as div2cml, with cmlbuf C, a c2c with a differential first stage, and div15 in place of div30 (divider, divider_still, div15 and c2c benches). The TSPC div2 is no longer in the divider.
