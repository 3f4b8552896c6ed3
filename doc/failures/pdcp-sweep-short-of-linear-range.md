# pdcp_linear: the sweep stopped short of the linear-range level on the drawn sampler

With the drawn sampler's extraction in the bench, pdcp_linear at slow stopped with "the sweep does
not reach +/-0.3 V", so pump_gm, pd_linear_range and pump_off_leak got no figure (`signoff sim`
at slow on commit 7d18c35, 2026-12-22). The sweep of ±46 degrees about the falling zero reached
+268.5 mV and -365.0 mV of held difference.

The cause is the drawn sampler's smaller amplitude at slow. It holds about 0.39 V of difference at
its peak there, so 0.3 V lies beyond 50 degrees of sampling phase, outside the old sweep.

The sweep now spans ±60 degrees at the same 4 degree step. The same run then gave pump_gm
5.259 uS, pd_linear_range 0.355 V and pump_off_leak 122.3 pA at slow. The bench costs about
110 CPU seconds a corner against 65 before (clean-clone CI run of commit 1ecf643).
