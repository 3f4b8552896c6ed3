# logic: relock after a band step with vctrl outside its window

A frequency step of two band codes (127 MHz) while locked made LOCKED exit as required, but returning straight to FLL_ACQ let the helper loop pull the VCO in on the same band with vctrl at 0.255 V (hand run of the band_step_locked case, seed 1), outside the 0.3 to 0.7 V window where fllcp is matched. Because the logic never sees vctrl, such a lock looks normal. An exit from LOCKED now goes through the band re-check at preset vctrl before FLL_ACQ, which moved the band by two codes and relocked with vctrl at 0.556 V, 5.2 µs after the step. A return from HOLD still resumes at FLL_ACQ directly.
