# Model fits: LDO start-up stopped when the tank began to ring

The LDO start-up run of the model bench loads the regulator with the oscillator and its coil
and steps at 2 ns over 5 us. The tank cannot be followed at that step, and 4.8 us into the run
it began to ring and the run stopped with "timestep too small" at the tank node. A 50 ohm
resistor across the tank now holds it still. The coil already shorts the two sides at DC, so the
resistor leaves the oscillator's operating point unchanged. The running oscillator draws more
than it does standing still (2.6 mA against 1.05 mA at tt), so a resistor from vddvco, sized in
the same run from the two currents, carries the difference. The start-up is therefore judged
at the running load, without the load step that the starting oscillator adds.
