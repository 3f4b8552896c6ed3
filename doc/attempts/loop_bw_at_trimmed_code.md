# Loop bandwidth and margin spread at the trimmed tail code

The rows loop_bw_kvco_low, loop_bw_kvco_high, phase_margin_spread and loop_bw_duty55 are read
from the model bench's fits, which now run at the band and tail that the sequencer's own rules
pick from each corner's band and amplitude tables (model/codes.py `pick`). The trim keeps the
lowest tail code with amp_ok, so the figures follow peakdet's threshold.

| attempt | operating point | figures that miss | run |
|---|---|---|---|
| 1 | fixed tail 4, lock band nearest 6 GHz | none (loop_bw_kvco_high 3.34 MHz at slow, loop_bw_duty55 5.70 MHz at fast, phase_margin_spread 55.8 deg at slow) | CI run of commit 84d67cd |
| 2 | the pick: tail 0 at every corner (band 8 at tt, band 6 at slow, band 10 at fast) | slow: loop_bw_kvco_low 7.99 MHz, loop_bw_kvco_high 6.06 MHz, phase_margin_spread 41.7 deg; fast: loop_bw_duty55 6.37 MHz | model bench by `signoff sim`, logic branch, 21 Dec 2026, runs started 17:04 (slow) and 17:16 (fast) UTC |

At tail 0 the swing is smallest (0.572 V differential peak at slow, 0.695 V at tt, 0.766 V at
fast), and the oscillator's gain rises there: at slow the tuning curve at band 6 gives
1447 MHz/V over vctrl 0.3-0.4 V and 717 MHz/V at the lock point (0.487 V), against the plan's
420 MHz/V. The trim reaches tail 0 because the detector's threshold (0.450, 0.458 and 0.451 V
differential peak at tt, slow and fast) lies below every code's amplitude. The plan places the
threshold at least 10 % below the top code's amplitude at the weakest crossing, so that the
trim holds the amplitude near one level. With such a threshold the trim stops near the top codes,
where the first loop's figures held.

Attempt 2 is the operating point the chip uses today, so it stands. The row is not out of reach.
The fix is the threshold of peakdet, and no third attempt was made in the logic or the model.
