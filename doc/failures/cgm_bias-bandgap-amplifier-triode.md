# cgm_bias: bandgap amplifier input pair in triode

With narrow bandgap branch devices (4 um by 2 um) the branch gate line sat at 0.59 V while the amplifier inputs sat at 0.80 V, so the NMOS input pair had under 0.1 V across it and the two bandgap nodes differed by 12 to 33 mV. vref then rose with temperature by up to 0.4 V over the range. This was seen in the temperature sweep of the bandgap deck run by hand at tt, slow and fast.

The branch devices were widened to 16 um by 2 um (two fingers) so that the gate line sits near 0.75 V, and the mirror load was widened to match. The node error is now under 1 mV.
