# logic: band re-check accepting a one-count error

The first band re-check moved the band only when the count error was two or more, because a one-count error is within the search's own resolution. In the typical cold start (hand run, seed 1) trim moved band 7 down by 80 MHz, the re-check read 127, and the loop locked with vctrl at 0.707 V, outside the 0.3 to 0.7 V lock window. A reading one count off can hide up to two counts (94 MHz) of true error. The first re-check window now moves the band by round(error × 46.9/60) codes for any error, which leaves at most about 73 MHz for a one- or two-count reading, and only the confirming window accepts one count.
