# ldo: ldo_ok filter loading the feedback divider

The comparator input for ldo_ok went through 0.5 Mohm and 0.4 pF from the divider tap. During start-up the tap rose within 0.1 us while the filtered node lagged, so up to about 1.3 uA flowed out of the divider and the loop held vddvco high to make up for it. vddvco overshot by 11 mV and came back with the filter's 0.2 us time constant. This was seen in the ldo bench start-up run by hand at the slow corner, where the feedback node stayed at 0.596 V while vddvco drifted from 1.006 to 0.995 V.

The filter is removed. It hid the step from the divider capacitor during start-up, which the start-up timer now does, since ldo_ok cannot rise before the timer runs out.
