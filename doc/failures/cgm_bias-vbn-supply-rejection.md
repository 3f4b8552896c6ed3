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

## At the fast corner

With the AC-coupled core the rejection was met at tt and slow (60.2 and 60.5 dB) but read 58.97 dB
at fast (bias bench, commit efa6516). The bias deck showed where the ripple enters: the bandgap
node carries -32 to -33 dB of the ripple at 1 MHz, vi_sense follows it (-28.5 dB at fast), and
through the vref/R current the replica node vbn_raw gets -37.4 dB. The replica's PMOS mirror itself
tracks the sense current, so it is the reference, not the mirror, that brings the ripple in.

Both filter resistors are now 208 kohm in place of 104 kohm. With the start-up bypass, the longer
filter no longer delays vbn at enable. The bias bench reads 63.9, 62.5 and 68.0 dB at tt, slow and
fast (commit cc4b0b2), and vbn_noise 10.8, 10.4 and 13.4 nV/rtHz. At the crossings, by hand with
the same deck, it reads 60.9 dB at ss and -20 C, 67.0 dB at ff, 1.14 V and 105 C, 67.8 dB at tt
with wcs passives and 60.4 dB at tt with bcs passives.
