# lock_drift: the mean of the two stepped runs

The loop bench's two runs are identical up to the ±10 ps step, so their mean shows how far the loop
itself moves over the ten cycles. The row holds its largest excursion within ±5 ps.

## Attempt 1 (commit 7263835)

The whole deck was trimmed for the settling that an 18 ns run of the oscillator alone showed.
Drift read +9.204 ps at tt and -3.172 ps at slow (hand runs by `signoff sim`, 22:09-22:27 UTC). At
tt the whole deck settled about 2 MHz above the oscillator alone's estimate, and the mean ran up to
14.5 ps.

## Attempt 2 (commits 571ebef and 8cc13a3)

The last trim took the frequency of an 18 ns run of the whole deck, first with the reference low
(571ebef), then with the reference running and the pump off (8cc13a3). Drift read +4.126 and
+4.079 ps at tt, and +19.920 and +20.447 ps at fast (hand runs, 22:23-22:42 and 22:45-23:03 UTC).
At fast that run read 6.00029 and 6.00019 GHz, so the trim was right to a fraction of a megahertz.
The three sampling edges before the step read 0.04, -0.25 and -0.28 ps of error, but vctrl rose
about 2 mV at the first edge and 1 mV more by 12 ns, and the oscillator with it, about 2 MHz. The
loop then pulls vctrl down over its slow integrating path, and the mean error climbs to 21 ps
within the ten cycles. With the reference running and the pump off, vctrl only relaxed towards the
filter's node over the same time, so the pump's first pulses after the start deliver that charge.
The pump's fitted offset (-469 nA at fast, 7.6 uS, 0.73 V/rad) puts its zero only 2.2 ps from the
sampler's, so the charge is the pump's start, not its offset.

## Attempt 3 (commit 16090d1, three short starts)

A third short start brought vctrl's landing from 4.9 to 2.3 mV above the filter's node. Drift read
+24.735 ps at fast and -3.940 ps at slow (hand runs, 23:06-23:21 UTC), so the landing was not the
cause.

## Where it stands

Met at tt and slow, missed at fast by about 20 ps. The stepped runs start the pump from its state
with pump_on low, because the oscillator run that starts the deck has no reference. A start with
the pump already pulsing, or a longer prefix than the five periods that the loop bench may take,
was not tried.
