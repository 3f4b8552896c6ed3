# outgate first and last pulses short at the slow corner

With 0.4 mA master and slave latches, the shortest output high or low time was 67.7 ps at tt, 38.9 ps at slow and 62.1 ps at fast (outgate bench, en at 16 phases). The short pulses were always the first or last pulse of an enable window, at an en phase that left the master latch near balance when it closed. At slow the master took about 150 ps to resolve and the slave about 100 ps to follow, so the gate latch changed during the high phase.
The master and slave now run at 0.8 mA with 690 ohm loads, which halves their time constants at the same swing. The bench then gives 75.4 ps at tt, 78.0 ps at fast and 64.5 ps at slow, still 0.5 ps under the 65 ps limit at slow. The figure moves by tens of picoseconds with small changes (a tail of 14 units instead of 12 in the gate latch gave 7.9 ps at slow), because the worst of the 16 phases lands at a different distance from the master's balance point. A second flip-flop stage, or a faster latch clock, would give the margin that this bench does not show.
