# div23 never swallowed at ff and 105 C

At ff, 1.14 V and 105 C the divider bench gave 27.956 at 7 GHz, and the three div23 cells alone, from a clean 3.5 GHz clock, counted 14 instead of 15 (hand run). The first cell's mo never rose. Its modulus latch must fall while mi and the cell's own output are both high, and at this crossing the two overlap for only about 70 ps, in which the 0.4 um NMOS stack pulled m_latch down to 0.64 V and no further. The old sizing (0.3 um output pair, 1 um input PMOS) failed in the same way.

Widening that stack to 0.8 um made the chain count 15 at ff and 105 C and at the slow corner up to 3.7 GHz (0.6 um reached 3.5 GHz there), but with either width the chain behind div2 swallowed twice at 6.0 GHz at tt (32 input cycles, hand runs), and a 2 um input PMOS did not cure that. This is not fixed. The corner lies outside the three sign-off corners and is listed with the other crossings.

## Fixed with the re-timed cell

The div23 cell was re-timed for the double swallow in the whole loop deck (see
`div30-extra-count-in-loop.md`): its modulus flip-flop is now gated by a_latch, a keeper holds
m_latch high, and a four-inverter output buffer moves the next cell's modulus output half way
between sampling edges. With that cell the divider bench counts 30 in every period at 7 GHz at
ff, 1.14 V and 105 C (worst period 30.050) and with typical transistors and wcs passives
(30.045), both right at the bench row's 0.05 limit (hand runs at the crossings on 2026-12-21).
The other crossings and frequencies were not run again with the new cell.
