# Noise budget: vctrl left its lock level at the operating point

The oscillator runs of the budget hold vctrl with the loop filter out of preset, as in lock. The
first decks set vctrl with an initial condition on the filter. In one slow-corner run the
operating point left vctrl at 0.26 V while the pushed run beside it, the same deck with 10 mV more
on the core, kept 0.50 V. The two then ran 2.3 % apart in frequency and the pushing read failed.

A 10 Mohm resistor to the lock level replaced the initial condition. Two later slow-corner runs
still found operating points with vctrl at 0.27 V and 0.20 V, and one of them printed a pushing
of -4.07 GHz/V that came only from the two runs sitting at different vctrl. The resistor is now
100 kohm. With the filter's 34 pF that is a time constant of 3.4 us, so it sets the operating
point and does nothing during a 20 ns run, and the next slow-corner run held 0.516 V in all four
oscillator runs and read -582 MHz/V. The budget now also fails any oscillator run whose mean vctrl
is more than 30 mV from the level it was held at.
