# Loop bench drifts 11.6 ps at the trimmed tail code

Once the loop bench ran at the codes that the sequencer's rules pick, the typical run on the
blocks of commit 9b2d8cc chose band 8 and tail code 0 (search 8:126 12:130 10:127 11:128, trim
through every code to 0, re-check 11:132 then 8:129), where it had run at tail code 4 before.
The whole deck then locked at vctrl 0.345 V. The two stepped runs still gave a clean half
difference (correction 0.939, model agreement 3.3 %), but their mean climbed from 4.7 ps at the
step to 16.3 ps ten cycles later, so lock_drift read 11.6 ps against its 5 ps limit (hand run of
the loop bench at tt on commit 51ff09a, 2026-12-21 16:48 UTC).

## Cause

The mean climbs by about 2 ps a cycle at first and then flattens, which is the loop taking out a
frequency error of about 2.5 MHz left at its start, not a phase offset of the detector. The
sampler and pump fit made alongside puts the pump's zero only 2.2 ps from the hold
capacitors' crossing. The start is trimmed with the pump off, and at tail code 0 and vctrl
0.345 V the oscillator moves more after the start than it did at tail code 4 and 0.55 V.

## State

Not fixed. The run was made on the first loop's core, which the AC-coupled core has since
replaced, and the loop bench was run again on that core at every corner (see the pending list
for the rows it still misses).
