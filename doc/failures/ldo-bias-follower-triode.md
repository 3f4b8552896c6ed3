# ldo: bias follower in triode at the slow corner

The bias branch used a 2 um by 2 um PMOS diode on top of the NMOS follower that sets the bias from vref. At the slow corner and 1.12 V this diode needed 0.82 V, which left the follower in triode, so the bias current followed the supply. Supply ripple reached the tails and the fold currents, and the rejection at 1 MHz was 10 to 12 dB. This was seen in the supply-rejection deck run by hand at the slow corner with 1.12 V.

The bias diode and its copies were widened to 8 um by 2 um, which keeps 0.3 V across the follower at 1.12 V.
