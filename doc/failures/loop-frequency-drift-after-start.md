# Loop bench drifts 6 MHz after the start

In the typical run of the repaired loop bench the whole deck starts at 6.0006 GHz, its vctrl
trimmed by two short runs, and the first reference edge is placed on a falling crossing (error
-0.25 ps). Over the next three reference periods the oscillator falls to 5.9934 GHz and stays
there: vddvco rises from 1.0006 V to 1.0044 V over the run while the regulator settles into the
whole deck's load, and at -744 MHz/V of supply pushing those 4 mV alone are 3 MHz. The loop,
closed from the first edge, meets that step of about 6.6 MHz with a phase error that grows by 5
to 6 ps a cycle, past a quarter of the VCO period by the eighth cycle after the reference step
(-56 ps in the +10 ps run, -75 ps in the -10 ps run). There the sampler's slope has turned, so
the half difference of the two runs stays near 9-10 ps instead of falling (the loop model
predicts 1.15 ps after ten cycles), and the bench gives no correction, drift or agreement.

The oscillator run that sets the initial conditions loads the bias block with resistors on
ib_sscp and ib_fll and leaves out the filter's preset divider on vref, so the bias and regulator
states taken from it differ by millivolts from the whole deck's. The fixes, in order: load the
oscillator run exactly as the top level loads vref, ib_sscp and ib_fll; cut the oscillator's
supply pushing (DR-13); and only then lengthen the prefix, which costs about 1.2 CPU minutes a
reference period.
