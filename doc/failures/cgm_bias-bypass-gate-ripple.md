# cgm_bias: the vbn bypass switches brought supply ripple in

The first cut of the start-up bypass drove the PMOS halves of the transmission gates from an
inverter on VDD. Once the bypass was open, their gates sat at VDD, and the gate overlap of a 2 um
PMOS (a few fF) coupled the ripple straight into the 5.4 pF filter nodes. The rejection at the
core's NMOS gates fell by 1.2 to 1.4 dB: 58.95 dB at tt and 57.58 dB at fast (bias bench with the
first bypass, 2026-12-21 about 21:15 UTC, not committed), against 60.19 dB at tt without the bypass.
Removing the PMOS half across the second resistor alone gave back 1 dB at slow, so the switch at
vbn was the one that mattered.

The PMOS halves are now driven by an inverter that runs from vbn_raw. Its high level is vbn_raw
itself, which holds the PMOS halves off (their source and drain sit at the same level), and carries
no more ripple than the replica node does.
