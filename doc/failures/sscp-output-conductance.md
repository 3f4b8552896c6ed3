# sscp: offset followed vctrl without output cascodes

With plain mirror outputs the pump's offset current moved from +181 nA at vctrl = 0.2 V to -323 nA at 0.8 V (dc sweep of the pump alone, tt), which is a static phase offset of several picoseconds across the lock window. Low-voltage cascodes in weak inversion were added to both outputs, biased from rhigh drops, and the intermediate mirror was cascoded the same way. The offset in the pdcp_linear bench at tt now stays within -16 mV and +10 mV of equivalent input from 0.2 V to 0.8 V.
