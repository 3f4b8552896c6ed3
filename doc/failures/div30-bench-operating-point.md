# Divider deck without an operating point

The divider deck (cmlbuf B, the sampler, c2c, div30, div4 and the pfd) found no operating point at some corners: the transient's operating point stopped with "timestep too small" on smp or on a_bar of a div23 cell. Which corners failed changed with every circuit edit, and an initial condition of 0 V on ck moved the failure rather than curing it. While ck rests low, the dynamic nodes of every TSPC stage (q_bar, a_bar, m_bar) have no conducting path to either rail.

Both clock decks now set `rshunt=1e8`, 100 Mohm from every node to ground. The operating point is then found at tt, slow, fast, ss at -20 C, ff at 105 C with 1.14 V, and tt with wcs and with bcs passives. A 100 Mohm shunt moves a dynamic node by less than 1 mV in a 7 GHz period and moves the bias block's 285 kohm nodes by 0.3 %.

At 6 GHz the run then stopped at 11 ns on a time step of 4e-24 s, at tt and at fast, naming a different node each time (smp, tankn, a pfd flip-flop node). A time point fell just short of the sampling clock's edge there. The decks set `minbreak=1e-14`, which merges breakpoints closer than 10 fs, and the runs complete.

ngspice also wrote repeated time points into the waveform file, which the measurement rejects, so the decks resample with `linearize` at the transient step before `wrdata`.
