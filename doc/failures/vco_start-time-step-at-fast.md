# vco_start: a start run stops on a time step too small at the fast corner

At ff, 1.26 V and -20 C the start of the lock band (band 10, vctrl 0.5 V, tail 0) stopped at
1.49 ns with "Timestep too small", trouble with node band0, at 25 steps a cycle; the four starts
before it in the same session (bands 12-15) ran (vco_start at fast, commit b50b584, 18:01 UTC). The
bench now runs a session that fails again a point at a time at 50 steps a cycle, and prints that it
did so.
