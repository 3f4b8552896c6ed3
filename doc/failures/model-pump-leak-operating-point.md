# Disabled pump leakage from an operating point

The first fit of the disabled sampling pump's leakage read i(vleak) at the operating point of
the filter deck, with the pump's en tied low. At slow it gave -196 nA, against 1.5 pA at tt and
the 74 pA that the pdcp_linear bench measures there. At slow the operating point fails source
stepping and falls back to a pseudo-transient, which leaves the pump's output-steering timing
node part way, so the output cascodes still conduct.

The leakage now comes from a deck of its own, the bias block and the pump held disabled into
vctrl's lock level, run for 30 ns and averaged over the last 10 ns: 55.9 pA at slow and 4.2 pA
at fast (model bench, 21 Dec 2026). An average over the 2.5 ns between enable pulses of the
duty deck was tried first and gave 107 nA at tt, because the outputs stay connected for several
nanoseconds after en falls (they follow out_on, which is slow by design).
