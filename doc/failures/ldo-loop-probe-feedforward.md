# ldo: paths from vref that bypass the amplifier spoiled the loop-gain probe

The testbench reads the loop gain as the feedback node over the difference of the two amplifier inputs while vref is driven. Two versions added a path from vref to the output outside the amplifier: a bias follower driven from the unfiltered vref (tried for a soft start), and a comparator that took the unfiltered vref. With either, the probe reported phase margins from 40 to -217 degrees at tt, slow and fast, while a loop-break deck run by hand still gave 47 degrees or more.

The bias follower and the comparator both take the filtered vref. The probe then agrees with the loop-break deck within 0 to 9 degrees and reads the higher of the two.
