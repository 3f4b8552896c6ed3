# Lock on transistors at tt (lock_tt, lock_corners, ratio_tt, ratio_corners, model_agreement, lock_drift)

The loop bench closes the whole transistor deck from a start taken from a cheaper oscillator run,
steps the reference by +10 ps and -10 ps from one prefix, and reads the correction from the half
difference. These rows were met at every corner by the first loop's blocks at tail code 4 (CI run of
commit 84d67cd). Since the bench runs at the codes that the sequencer's rules pick, the attempts
below were made.

## Attempt 1 (commit 51ff09a, the first loop's blocks)

Codes band 8, tail 0 from the rules. Correction 0.9394, model agreement 3.33 %, ratio 30.0013,
divider 29.9986, power 21.367 mW, vddvco 1.0047 V, but drift 11.588 ps against 5 ps, because the
mean of the two runs climbed by about 2 ps a cycle after the start (hand run by `signoff sim` at tt,
2026-12-21 16:48 UTC; see `doc/failures/loop-drift-at-trimmed-tail.md`).

## Attempt 2 (commit 496125a, the AC-coupled core and the CML divide-by-2)

Codes band 11, tail 0. The whole deck fell 60 MHz within 25 ns of its start, the phase slipped
through the VCO period, the ratio read 29.8135 and the bench gave no correction, drift or agreement
(hand run by `signoff sim` at tt, 17:18-17:59 UTC; see
`doc/failures/loop-frequency-fall-on-ac-coupled-core.md`). The divider counted 30.0033, power was
29.049 mW and vddvco 1.0022 V.

## Attempt 3 (clean-clone CI run of commit e20d12e, every branch merged)

Codes band 10 (tt), 9 (slow) and 11 (fast), tail 0 at each. The probe runs trimmed the whole deck
to within 1 MHz of 6 GHz at vctrl 0.521, 0.532 and 0.464 V, but in the stepped runs the phase
error passed a quarter of the VCO period (70.8, 77.4 and 74.6 ps), so the bench printed no
correction, drift or agreement. The ratio read 30.316, 30.246 and 30.232, the divider 30.0029,
30.0025 and 30.0023, power 31.05 mW at tt and vddvco 1.0056, 0.9959 and 1.0090 V. In this run the
oscillator ran fast after the start, where attempt 2 ran slow, so the start state still differs
from the running state in more than vbn. The run saved no bias node, so the cause is not shown.

## Next

Run the whole deck with the pump off and every node saved for 30 ns from the bench's start, find
the node whose settling moves the oscillator, and start it at its running level from the oscillator
run, as the varactor nodes are started now.
