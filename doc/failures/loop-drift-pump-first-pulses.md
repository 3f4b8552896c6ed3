# Loop's mean error climbs 21 ps at fast after the start

In the loop bench at fast the two stepped runs locked and their half difference fell from 9.9 to
0.8 ps, but their mean climbed from 0.4 to 20.3 ps over the ten cycles. lock_drift read +19.920,
+20.447 and +24.735 ps in three hand runs (commits 571ebef, 8cc13a3 and 16090d1, 2026-12-21) and
+24.735 ps in the clean-clone CI run of commit 55f0c2f.

## Cause

The +10 ps run of commit 8cc13a3 was read edge by edge. The three sampling edges before the step
read 0.04, -0.25 and -0.28 ps of error, so the first edge was placed right. vctrl still rose about
2 mV at the first edge and 1 mV more by 12 ns, and the oscillator rose about 2 MHz with it. In
the 18 ns run with the pump off, vctrl only relaxed towards the filter's node over the same time,
so the charge comes from the pump's first pulses. The deck starts the pump from the state it holds
with pump_on low, because the oscillator run that starts the deck has no reference. The pump's
fitted offset puts its zero only 2.2 ps from the sampler's, so this is the pump's start, not its
offset. The loop pulls vctrl back only over its slow integrating path, so the mean error climbs
within the ten cycles.

## Fix

Not fixed. A start with the pump already pulsing is the next step; the attempts are in
`doc/attempts/lock_drift.md`.
