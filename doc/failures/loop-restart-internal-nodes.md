# Loop bench restart from a saved state

The loop bench was first written to take every node voltage of a cheap oscillator run with
`wrnodev`, lay them over the whole deck's operating point and start the transient with `uic`
and the coil's current as its initial condition. A second restart, from a snapshot taken after
the closed-loop prefix, was meant to give the two stepped runs one identical start. At the
typical corner the restarted runs began with vddvco 50 mV low and the oscillator near 6.49 GHz,
and the phase error folded past a quarter period within two reference cycles.

The cause is the kit's compact models. The PSP transistors and the r3_cmc resistors have
internal nodes (`n.x1.nsg13_lv_nmos#SI`, `n.xr.nr1#i1` and others) that `wrnodev` does not
write and that an `.ic` line cannot reach ("IC on non-existent node"). With `uic` they start at
0 V, so every resistor body and junction charges again from zero in the first picoseconds. A
one-resistor test deck shows the node above an rppd falling from 1.155 V to 0.08 V at the first
time point.

The bench now takes the running oscillator's node voltages averaged over whole periods (bias,
LDO, vddvco, vref, vvar, the varactor, bank and buffer nodes) and the trimmed vctrl as `.ic`
lines of the whole deck's operating point, without `uic`, so the internal nodes are solved
with them. A 20 ps current pulse across the tank then brings it to its running swing at once.
The two stepped runs are one deck each, identical up to the end of the prefix: a
piecewise-linear reference moves its later edges by +10 ps or -10 ps. Moving a pulse source
with `alter` after a `stop` was tried first, and one of the two runs stopped with "Too many
iterations without convergence" on resuming. The prefix is therefore computed twice, which
costs about three CPU minutes a corner.
