# div23 first cell too slow for 7 GHz at the slow corner

At the slow corner (ss, 1.14 V, 105 C) the div30 testbench counts 30 at 5.5 and 6.0 GHz only. At 6.1 GHz the output period is 32 input cycles, at 6.2 GHz 55 to 56, at 6.5 GHz 45 and at 7.0 GHz about 70. The first cell's toggle loop is a nine-transistor TSPC flip-flop, and each of its critical transitions must finish inside one clock phase: a_dyn must precharge and a_latch must rise through two series PMOS devices in the low phase, and a_bar must rise or fall completely in the high phase. With 35 ps clock edges at 7 GHz about 40 ps of each phase is left, against about 30 to 40 ps per stage at this corner. From 6.5 GHz the first cell divides by 3, and just above 6 GHz the second cell misses clock pulses because the first cell's output duty collapses. Sizing sweeps of the bare toggle flip-flop with the same clock driver reached 7 GHz in isolation but not with the output buffer and the second cell's clock load.

No sizing of one common cell was found that counts at 7 GHz at the slow corner. A first stage that does not rely on a PMOS precharge within one half period is needed there, for example a current-mode divide-by-2 clocked from cmlbuf B ahead of c2c, followed by three div23 cells programmed for 15. That changes the divider plan and must be reviewed before it is adopted.
