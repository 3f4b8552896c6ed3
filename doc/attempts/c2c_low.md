# c2c_low: converter low level at 7 GHz at the slow corner

The low level fails at the slow corner for the reason given for the high level: the converter's stages have a gain near 1 at 7 GHz at ss, 1.14 V and 105 C, so ck swings about 0.6 V around the output inverter's threshold instead of reaching the rails. The attempts are the same circuits, and each moved both levels together.

| attempt | what was tried | highest low level at 7 GHz, slow | run |
|---|---|---|---|
| 1 | DC-coupled output inverter, as reviewed | 0 V, but high for only 24 % of the period | hand run |
| 2 | AC-coupled self-biased output inverter, 2/5 um | 0.26 V | hand run |
| 3 | a fourth gain stage, half the load resistance, an AC-driven PMOS load, a second AC-coupled inverter | 0.27 V at best | hand runs |
| 4 | attempt 2 with a 2.5 um NMOS, as built | 24.30 % of VDD | c2c bench, slow |

The DC-coupled inverter of attempt 1 reached the low rail only because its input sat above the inverter's threshold, which is also why ck was high for 24 % of the period and the duty row failed. The row stays unmet at the slow corner in the design as built at 24.30 % (c2c bench, slow).

## Behind the current-mode divide-by-2

With div2cml ahead of it, c2c runs at half the oscillator frequency, 3.5 GHz at a 7 GHz oscillator. It now has a DC-coupled differential pair with a PMOS mirror, an AC-coupled self-biased inverter and an output inverter, and is loaded by div15. The c2c bench now measures that circuit from 9 ns, after ck has settled. At the slow corner ck reaches 96.51 % of VDD high and 0.08 % low with a 46.09 % duty cycle (c2c bench, signoff sim at commit 3d552e0), and at ss and -20 C 102.04 %, -1.43 % and 47.99 % (c2c bench at the crossing, signoff sim with the crossings configuration, same circuit). The row is met at tt, slow and fast.
