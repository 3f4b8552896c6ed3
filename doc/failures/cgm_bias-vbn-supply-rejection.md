# cgm_bias: vbn rejects the supply by 42 dB

To hold the core's start-up margin at 105 C, three quarters of the vbn replica's current were
first taken from the constant-gm core, which rises with temperature. That current follows VDD: the
constant-gm mirror gate moves 0.93 of the ripple, so the replica node rejected VDD by only 23 dB and
vbn by 41.7 dB at 1 MHz after its 140 kHz filter (bias deck by hand at tt, core at its DC point),
against 60 dB. The vref/R line (vi_gate) moves its mirror's source-gate voltage by -41 dB of the
ripple, which gave 37 dB at the replica and 55.6 dB at vbn. A capacitor from vi_gate to VDD did not
change it, because the error comes from the reference's own supply sensitivity, and stacking the
mirror devices did not either.

The replica now takes its whole current from vi_gate (15 uA), and vbn is filtered in two stages of
104 kohm and 5.4 pF, which gave 48.7 dB with the constant-gm current (41.7 dB with one stage). The
start-up margin at 105 C is held by larger coupling capacitors and a lower tail resistance instead.
