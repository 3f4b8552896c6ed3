# ldo: divider capacitor slowing the start-up ramp

The 6 pF capacitor across the top of the feedback divider passed the fast output ramp to the feedback node, so the loop throttled the pass device while vddvco was still near 0.76 V, and the rest of the ramp followed the divider's own time constant. vddvco took about 1 us to come within 10 mV of its final value. This was seen in the ldo bench start-up run by hand at the slow corner.

The capacitor is now 1.5 pF, and vddvco comes within 10 mV about 0.4 us after it starts to rise.
