# sscp fault: a schematic slip no longer reached the pump's row once the pump was drawn

In the clean-clone CI run of commit 1ecf643 the planted fault `sscp_short_degeneration` was not
caught, and signoff ended SIGNOFF FAIL. The fault shortened the degeneration resistor in
ip/sscp.sp. Every bench now simulates the drawn pump's extraction, so the patched schematic was
never simulated, and pump_dc_gm read 6.53 uS at tt as before.

The same slip, the resistor's length written a tenth of 252 um, now sits in layout/sscp.py. The
fault rebuilds the pump's GDS, and pump_dc_gm reads 20.3 uS at tt on the extraction (`signoff
sim` of the sscp bench on a patched copy of commit 1ecf643). The clean-clone CI run of commit
e934490 caught it.
