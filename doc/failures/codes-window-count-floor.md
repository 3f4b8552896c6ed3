# Python window count below the band counter's

model/codes.py first took a window's count as the whole number below the exact count,
f x 1.28 us / 60. The band counter counts clk_wd edges while its synchronised request is high,
so it reads that number or one more, the latter with a chance equal to the fraction, as the
phase of clk_wd against clk_ctl falls. On the tt fits the logic read 127 and 129 where the
Python gave 126 and 128 (5.9205 and 6.0095 GHz), and the band search went another way.

The Python now takes the nearer whole number, the likelier reading. Because no fixed rule can
follow the phase, the logic bench checks model/codes.py against the logic by replaying the counts
the logic read, window by window, through `pick`, and compares the codes locked.
