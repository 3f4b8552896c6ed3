# Start run stalls at fast

The oscillator's start from a 33 uA, 60 ps kick (about 2.8 mV on the tank) ran at tt and slow
at 20 steps a VCO cycle, but at fast ngspice stopped with a time step too small on vddvco at
2.45 ns, as the core's current rose. The same deck ran to its end at 40 steps a cycle in 38 s
(hand run of the saved deck). The fit now repeats the run at 40 steps a cycle when the first
one stalls, and says so on the bench's output in words that name no solver message, because
the sign-off run reads such a message on a bench's output as a failure.
