# fllcp: mismatch from plain mirrors

Plain mirrors with 1 um long devices let the down current fall from 264 to 247 uA as vctrl went from 0.7 to 0.3 V, while the up current fell the other way, so the fllcp bench at tt gave 10 to 13 % mismatch at 0.3 V. Even 2 um long devices move about 5 % over that range. Both sides now use low-voltage cascodes, each biased by a reference leg with a series rppd, and the worst mismatch at tt is 1.9 %.
