# vco_core: supply pushing far over 100 MHz/V

The vco_core testbench at the typical corner measures -1.17 GHz/V of pushing against vddvco, against a target of 100 MHz/V. The same figure was measured with the varactors removed, so the cause is the core and not the bias ladder. The pair is voltage-biased and its swing is limited by the supply, so the swing, the tank common mode and the large-signal capacitance of the 116 um and 162 um cross-coupled devices all follow vddvco. The same mechanism moves the frequency by about 120 MHz across the tail codes.

This is not fixed. A tail current set from a supply-independent reference, with the core running below the supply limit, is the usual remedy. It changes the plan's switched-resistor tail, so it was not tried here.
