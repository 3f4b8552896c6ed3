# Reference stop in the re-check after LOCKED skips the re-check

BAND_CHECK entered from LOCKED kept codes_done set, so a reference stop there resumed at
FLL_ACQ on a band that had not been confirmed. After a two-code band step and a 2 us stop
0.3 us into the re-check the loop relocked at vctrl 0.255 V; after a four-code step it timed out
and relocked 17 us after the return.

Leaving LOCKED now clears codes_done. A second flag, set when the trim ends with amp_ok and
cleared by band search and restart, makes HOLD resume at BAND_CHECK when the codes are trimmed
but unconfirmed, at FLL_ACQ when they are confirmed, and at BAND_SEARCH otherwise. The cases
ref_stop_recheck_2, ref_stop_recheck_4 and ref_stop_recheck_4_late check that the sequencer
leaves HOLD for BAND_CHECK and relocks inside the lock window.
