# Model fits: oscillator runs that stopped or never started

The model bench's oscillator runs start the tank from its operating point with an initial
condition across the tank. With 0.7 V and 0.3 V on the two sides, the runs at vctrl 0.65 and
0.75 V stopped 0.11 ns into the transient with "timestep too small" at typical, once at the
LDO's feedback node and once at the tank, because the kick released 0.4 V of imbalance into the
LDO's loop and the varactors at once. The fits now start from 0.6 V and 0.4 V.

At the slow corner the operating point of band 8 fell back to a pseudo-transient after source
stepping failed, which drops the initial condition, and the balanced tank had grown to only
4 mV by the end of the run. A 120 fC charge pulse across the tank 10 ps into every run now
starts it whether or not the initial condition survives.
