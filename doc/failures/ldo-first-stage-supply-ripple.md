# ldo: first stage referenced to the supply

A five-transistor first stage with a PMOS mirror load and NMOS cascodes drove the NMOS second stage. Its mirror node followed the supply while its output had to stay referenced to vss, and the poor output resistance of the NMOS cascodes turned the difference into 0.6 to 1.9 V of ripple per volt at the stage output with the loop open. Rejection at 1 MHz stayed near 21 dB at the slow corner with 1.12 V. This was seen in the open-loop supply deck run by hand at the slow corner.

The first stage is now a folded cascode whose PMOS fold sources are biased from the supply side and whose NMOS mirror load sets an output referenced to vss, like the second stage that it drives.
