# ldo: ldo_ok threshold raised by the hold-low device

The device that holds the comparator output low while the comparator is unbiased was 0.15 um by 4 um with its gate on vdd. It sank about 4.5 uA, as much as the comparator's mirror could source, so ldo_ok switched at 0.90 to 0.93 V in place of 0.85 V. This was seen in the ldo testbench at tt, slow and fast (ldo_ok_threshold_v).

The device is now 0.15 um by 20 um (under 1 uA) and the comparator tail was doubled to 16 uA. The threshold is 0.849 to 0.852 V.
