# cgm_bias: filtering the current reference upset the start-up

To raise vbn's rejection at fast, the reference input of the vref/R amplifier was first filtered,
since the bandgap node carries -32 to -33 dB of the ripple at 1 MHz and the replica's current
follows it. Two ways were tried, each with a bypass on the same timer as the vbn filter. Both
raised the rejection, and both were dropped because the regulator's settling row failed.

| filter | vbn_psrr at tt, slow, fast (dB) | ldo settling at tt, slow, fast (mV) | cause |
|---|---|---|---|
| bandgap through 4 Mohm of rhigh into 0.5 pF | 65.0, 62.5, 67.2 | 0.95, 0.24, 1.52 | the extra 0.5 pF on the bandgap during start-up made vref overshoot (0.676 V at fast), so the regulator's held reference was 0.6 mV high when ldo_ok rose; the bypass's slow gate edge also pulled vref down by about 1 mV afterwards |
| vref through 4 Mohm of rhigh into 2 pF | not run at tt, 62.6, 68.2 | 1.75, 0.88, 2.78 | vref comes up about 0.3 us after the bandgap, so the replica current and vbn started later, and the core's current was still rising after ldo_ok |

The rejection figures are the bias deck by hand, and the settling figures the start-up transient of
the regulator testbench by hand (the regulator bench's own window and final value), 2026-12-21
between 21:15 and 21:35 UTC, not committed. The reference is unfiltered again, and the extra
rejection comes from longer vbn filter resistors, which the start-up bypass makes free of delay.
