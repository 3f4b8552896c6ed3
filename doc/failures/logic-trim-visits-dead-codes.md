# Amplitude trim visits codes that may not start

The first trim was a successive approximation over tail[2:0] that kept the least code with
amp_ok. It tried code 3 first, then 1 or 0, so it visited codes far below its pick, and it gave
a code restored after a failed trial only one clk_ctl cycle before the next window. At ss and
-20 C it stepped 7, 3, 1, 0; the core died at code 0 and code 1 restarted only to 0.1 V, so
calibration ended in CAL_FAIL. A start that squegs took 132 ns there.

The trim now steps down one code at a time from 7 and stops at the first code without amp_ok.
It then restores the code above and waits 50 clk_ctl cycles (0.5 us) before it checks amp_ok
again, so it visits only the code under its pick and gives the core time to restart. The same
rule is in model/codes.py `trim`, which the benches use to choose their codes.

The logic bench's dead_tail case covers it. Code 4 does not run, the model's core takes
150 ns to restart, and the trim must keep code 5, try nothing below 4 and lock (hand run of
benches/logic.py on the logic branch, 21 Dec 2026: trim tried down to 4, kept 5, cold start
15.56 us). Every cold start case also checks the kept code against the rule on its amplitude
table and the lowest code tried. The longer trim (up to seven 160 ns trials and the restart)
adds about 1 us to the cold start, which stays under 17 us in every case.
