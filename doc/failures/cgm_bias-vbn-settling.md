# cgm_bias: vbn settles in 10 us after enable

The two-stage vbn filter (104 kohm and 5.4 pF, twice) rejects VDD by 63 dB at 1 MHz at the core's
NMOS gates (bias bench, tt), but it is slow: after the enable returns, vbn comes within 1 % of its
final 0.659 V only after 9.8 us (cgm_bias testbench by hand at tt, vbn loaded by the core's two gate
resistors into 2 pF, commit b50b584). Band search begins about 3 us after enable, while vbn, and
with it the core's current and the frequency (about 1.2 GHz/V), are still moving.

It is not fixed. A switch across the filter resistors, held closed for the first microseconds by
the same kind of timer as the regulator's reference filter, would let vbn follow vbn_raw at
start-up and keep the rejection afterwards.
