# ldo: bandgap noise of vref at the regulator output

The noise figures of the ldo testbench use an ideal vref. Driven by cgm_bias, whose vref carries about 0.34 uV/rtHz at 1 MHz from the bandgap amplifier, a 20 kohm and 15 pF input filter would have passed about 0.24 uV/rtHz to vddvco. This was found with cgm_bias and ldo simulated together by hand at tt and slow.

The input filter is now 1 Mohm of rhigh with 15 pF (11 kHz), bypassed by a switch until ldo_ok rises so that start-up is not slowed. With cgm_bias in place the output noise is 31, 45 and 26 nV/rtHz at 1 MHz at tt, slow and fast.
