# Model fits: the pump's charge per cycle scattered from one period to the next

The sampler and pump fit slips the tank source one VCO cycle over 15 reference periods, so the
held difference steps by 24 degrees of phase from one period to the next. The charge that the
pump delivers in a period then depends on the previous period as well, through the settling of
its mirrors, and the raw points scattered about the curve: at tt a held difference of -51 mV gave
+0.03 uA against -0.72 uA on the straight line, and two points 5 mV apart near 0.2 V differed
by 0.6 uA. Judged point by point, the pump's linear range read 0.09 V at tt and 0 V at slow, and
the cold-start model refused the parameters.

The fit now takes both the held difference and the pump current as Fourier series in the VCO
phase and builds the curve, Gm and the linear range from those series over the falling half
cycle. The same runs give a linear range of 0.29 V at tt and 0.22 V at slow. The scatter left
about the series is printed into the parameters as pump_fit_residual_a (66 nA at tt, 46 nA at
slow, against 3.5 uA at the ends of the curve).
