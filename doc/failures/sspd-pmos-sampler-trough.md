# sspd: a PMOS-only sampler lost a quarter of the amplitude

Without the NMOS half of each switch the small-signal track bandwidth at the 0.83 V common mode rose to 20 GHz, but the held amplitude fell to 0.72 of the buffer's fundamental (sspd bench from cmlbuf B, tt, hand run). The buffer output swings down to about 0.43 V, where the PMOS has almost no drive, so the hold node stops following the troughs and still lags by about 25 ps at the next zero crossing. The NMOS device is kept, at 4 um, because it carries the bottom of the swing. The AC figure alone cannot show this, so the sspd bench reads the held amplitude from transients as well.
