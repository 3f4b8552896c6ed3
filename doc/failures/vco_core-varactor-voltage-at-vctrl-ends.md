# vco_core: varactor nodes above the rating at the ends of vctrl

With vctrl swept over its whole reach, the varactor slices see more than 1.5 V. Each slice's
channel is coupled from one tank side and biased at vctrl, so at vctrl = VDD the channel swings
about 0.4 V above VDD against the grounded body. The vco bench at tt (commit 816c995, 16:37 UTC)
gave 1.628 V between channel and body of xmvp0 at vctrl 1.2 V, band 15, tail code 7, and 1.47 to
1.52 V between gate and channel at vctrl 0 V (gate at vvar plus the swing, channel below ground).
Between vctrl 0.2 and 0.8 V the largest voltage is 1.21 to 1.22 V.

The fix needs less swing on the slice nodes, through smaller coupling capacitors against larger
slices, which costs tank capacitance and fine range. It is not made yet.
