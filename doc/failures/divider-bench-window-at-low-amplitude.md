# Divider bench read the start-up as a period with a smaller tank

With the tank stand-in at 0.3 V peak instead of 0.45 V, the divider bench at the slow corner printed 35.262 at 7 GHz and 30.011 at 5.5 GHz (signoff sim with `--at amplitude=0.3`, commit e5fa53d). The chain itself counted 30 in every period (29.987 to 30.014 between its output edges). Its first output edge came at 15.04 ns, later than with the full swing, and the bench's window opened at 10 ns, so the span before that edge counted as a 35-cycle period. The window now opens at 16 ns and the run is 6 ns longer.

With the window at 16 ns the same 0.3 V runs count 30.011 at 5.5 GHz and 29.987 at 7 GHz, but the first div23 cell's longest mid-level stretch at 7 GHz is 25.3 % of a clock period against the 25 % of divider_mid_level, and 15.1 % at 5.5 GHz (signoff sim with `--at amplitude=0.3`, commit 67d6b45). The row is held at the bench's 0.45 V, where it reads 18.7 % at slow. The margin against a smaller buffer swing is thin at 7 GHz and slow, and is not mended.
