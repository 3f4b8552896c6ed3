# logic: handover before the helper loop settles

With FLL_ACQ ending after 32 consecutive reference cycles with near, the typical cold start of the logic bench (hand run, seed 1) handed over 0.27 µs after the helper loop started, while vctrl was still overshooting towards its final 0.556 V with 3 to 6 MHz of frequency error. The sampling loop slipped two or more VCO cycles before it caught, so the divider edge ended outside the PFD's 0.3 ns window, near never returned, and LOCK_WAIT timed out 5 µs later. Thirty-two cycles of near only bound the average frequency error to about 0.4 % over 160 ns. FLL_ACQ now needs 128 consecutive cycles with near (0.64 µs, inside the 1.5 µs that the cold-start budget gives the helper loop), and every cold start of the bench, including both parameter extremes, locks at the first attempt.
