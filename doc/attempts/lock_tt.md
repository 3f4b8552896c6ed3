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

## Attempt 4 (commits 6e1de6b to 7263835)

The 30 ns rerun of attempt 3's deck with the bias nodes saved showed the cause (see
`doc/failures/loop-tank-common-mode-at-start.md`): the tank started at the still tank's common
mode, vbn started 15 mV off its source's level, and the tank's common-mode loop was still slewing
its PMOS gate line. The bench now starts those at their running levels and holds vbn at its
source's level until 10-14 ns.

- **Commit 6e1de6b, tt.** The loop locked for the first time on the AC-coupled core: correction
  0.4159, ratio 29.9876, divider 30.0013. Drift read -16.530 ps and agreement 47.18 %. The whole
  deck settled about 4.7 MHz below its 2.3 ns probe. The mean error ran to -25 ps, where the
  sampler's slope is about half its peak. Hand run by `signoff sim`, 21:52-22:08 UTC, cpu_s 1030.0.
- **Commit 7263835, tt.** The trim took the settling from an 18 ns run of the oscillator alone
  (-3.61 MHz). Correction 0.8336, agreement 5.48 %, ratio 30.0006, divider 30.0010, power 31.560 mW
  and vddvco 1.0040 V. Drift read +9.204 ps, because the whole deck settled about 2 MHz above the
  oscillator alone's estimate. Hand run, 22:09-22:27 UTC, cpu_s 1096.9.
- **Commit 7263835, slow.** Codes band 9, tail 0. Correction 0.6995, drift -3.172 ps, agreement
  5.20 %, ratio 29.9939, divider 30.0011, power 25.120 mW and vddvco 0.9945 V. Hand run in a second
  checkout, 22:09-22:22 UTC, cpu_s 1121.0.

Commit 571ebef trims the whole deck by the frequency it tracks at 18 ns in a run with the reference
low, in place of the oscillator alone's estimate.

## Next

The figures of the clean-clone CI run stand in the README's results table.
