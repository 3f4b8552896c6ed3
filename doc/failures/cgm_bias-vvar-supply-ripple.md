# cgm_bias: VDD ripple on vvar only 22 dB down at 1 MHz

With 10 mV of 1 MHz ripple on VDD, vvar carries 1.5 mV peak to peak, 22 dB below the ripple, at tt and at slow (cgm_bias testbench run by hand, vvar loaded by the varactor gate resistors). The PMOS output stage of the vref amplifier passes most of the ripple above the loop's bandwidth, and the 208 kohm and 5.4 pF filter after it has its corner at 140 kHz, so it removes only about 17 dB at 1 MHz. At 420 MHz/V that ripple moves the oscillator by about 0.6 MHz peak to peak.

This is not fixed. A lower corner slows the varactor bias at start-up (1.1 us now, and band search starts about 3 us after the supply ramp begins), so a larger filter needs a bypass until band search, as the regulator has for its own vref filter.
