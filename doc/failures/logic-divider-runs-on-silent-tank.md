# Divider enabled before the oscillator runs

en_div rose in LDO_WAIT and stayed high through CAL_FAIL. With a still tank the first loop's
TSPC divide-by-2 toggled by itself behind c2c (0.57 GHz at slow, 0.91 GHz at tt), so band
search read 24 to 39 counts from no oscillation and did not reach CAL_FAIL within 3 us.
The real-number divider made no edge at zero frequency, so the logic bench could not see it.

en_div now rises only once amp_ok has been seen after LDO_WAIT, stays high in HOLD (the
watchdog runs on clk_wd) and falls in CAL_FAIL. The model divider has a free-running rate
`div_free_hz` (the first divide-by-2's output with en_div high and no oscillation), which the
divider's still-tank run gives; the new CML stage must give zero. The silent cases run with
the fitted value and, as a stress, with the first loop's 0.91 GHz (silent_vco_free,
silent_in_search_free).
