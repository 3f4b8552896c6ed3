# Model: the varactors' capacitance nearly doubles C2

The filter draws its own 2 pF ripple capacitor from vctrl, and the varactor slices hang their
channel capacitance on the same node through their bias resistors. The model bench's fit of the
vctrl admittance gives 1.57 pF of varactor capacitance at tt and 1.79 pF at slow, below tuning
path poles of 99.5 and 78.7 MHz, so C2 is 3.60 pF and 4.02 pF with the estimated wire load. The
filter's pole falls from 16 MHz to about 9 MHz and takes the phase margin with it. In the model
bench runs of 23:28 (dev configuration) the crossover sits inside the window, 3.96 MHz at tt and
3.72 MHz at slow, while the margin is 49.9 and 48.1 degrees against the 50 degrees required, and
the worst case over K_VCO and reference duty gives 47.7 and 46.7 degrees.

The filter's own capacitor must shrink so that it and the varactors together make the planned
2 pF, about 0.4 pF at typical. With the same fitted parameters and 0.4 pF in the filter, the
loop model gives 4.31 MHz and 58.3 degrees at tt (56.7 degrees worst over K_VCO and duty) and
4.11 MHz and 57.2 degrees at slow (56.1 degrees worst); this is a calculation on those fits, not
a run with a changed filter. The model bench prints the total as c2_pf at each corner.
