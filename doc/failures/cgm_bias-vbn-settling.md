# cgm_bias: vbn settles in 10 us after enable

The two-stage vbn filter (104 kohm and 5.4 pF, twice) rejects VDD by 63 dB at 1 MHz at the core's
NMOS gates (bias bench, tt), but it is slow: after the enable returns, vbn comes within 1 % of its
final 0.659 V only after 9.8 us (cgm_bias testbench by hand at tt, vbn loaded by the core's two gate
resistors into 2 pF, commit b50b584). Band search begins about 3 us after enable, while vbn, and
with it the core's current and the frequency (about 1.2 GHz/V), are still moving.

The fix proposed then was a switch across the filter resistors, held closed for the first
microseconds by the same kind of timer as the regulator's reference filter, so that vbn follows
vbn_raw at start-up and the filter keeps its rejection afterwards.

## Fix

A transmission gate now sits across each filter resistor, held closed by a timer of kit devices
(1 Mohm of rppd into 3.8 pF from enable, then two inverters) until 1.5, 1.9 and 2.4 us after
enable at fast, tt and slow. While it is closed, vbn follows the replica. The filter resistors
were doubled to 208 kohm at the same time, for the supply rejection at fast, which the bypass
makes free of start-up delay. The bypass must outlast the regulator's start, because the rise of
vddvco lifts vbn by 11 to 21 mV (41 mV at ss and -20 C) through the core's gate coupling
capacitors, and only the replica pulls it back. The ldo bench now prints how soon vbn settles
(commit 342c93d): within 1 % of its final value 1.21, 1.41 and 0.83 us after enable at tt, slow
and fast, and within 1 mV after 1.73, 2.10 and 1.18 us, against ldo_ok at 1.27, 1.60 and 0.97 us.
The regulator's settling row reads 0.37, 0.33 and 0.45 mV there. At ss and -20 C vbn comes
within 1 % only after ldo_ok (see the note on the kick at the regulator's start).

Without the regulator and core, the cgm_bias testbench by hand at tt gives 1.51 us in place of 9.82 us after the enable
returns (commit 40fddfa against efa6516, every other figure of that testbench unchanged).

The switches see no voltage across them once vbn has settled, so their leakage does not move it:
vbn moved by less than 1 uV at ss and 105 C, and by 2 uV at ff, 1.14 V and 105 C, when the four
switches were removed from the deck (operating point by hand, commit cc4b0b2).
