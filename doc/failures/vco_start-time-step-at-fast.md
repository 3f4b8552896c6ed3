# vco_start: a start run stops on a time step too small at the fast corner

At ff, 1.26 V and -20 C the start of the lock band (band 10, vctrl 0.5 V, tail 0) stopped at
1.49 ns with "Timestep too small", trouble with node band0, at 25 steps a cycle; the four starts
before it in the same session (bands 12-15) ran (vco_start at fast, commit b50b584, 18:01 UTC). The
bench now runs a session that fails again a point at a time at 50 steps a cycle, and prints that it
did so.

The same start (band 10, vctrl 0.5 V, tail 0) stopped again at 1.48 ns at fast, trouble with node
vddvco, in `signoff sim` runs of commit 9feac6d (22:14 UTC). The bench now reruns only the start
that ngspice cut short, found by its file ending before the run's end, and keeps the session's
other starts, so the rerun at fast costs about 13 s instead of about 100 s. An error in a session
whose starts all reached the end still fails the bench.
