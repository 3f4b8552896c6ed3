# outgate: latch tails out of saturation at slow after the re-mirror

The output gate's tail units hung on the ib line directly, W/L 4 at 100 uA, which need 0.384 V
of drain voltage at ss, 1.14 V and 105 C. In the outgate hand bench (buffer A from a 6 GHz
source, biased by cgm_bias) every tail but the clock buffer's was in triode there: the least
Vds - Vdsat was -267 mV (master latch), -208 and -210 mV (slave and gate latches), -176 mV
(AND) and -66 mV (keeper), and the gate drew 5.05 mA.

The tails now copy two local diodes, W/L 206 units (Vdsat 0.148 V at slow) for the latches and
the AND gate and W/L 32 units for the clock buffer and the keeper, whose nodes sit above 0.3 V.
That alone left the latch tails at -15 to +1 mV, because each latch tail sits one clock-switch
Vgs below the squared clock's crossing. The latch clock switches were widened from 12 to 20 um
and the squaring buffer given 320 ohm at 1.9 mA for the same 0.6 V swing on the wider gates.
The least headroom at slow is now 5 mV (master latch), 19 and 9 mV (slave and gate latches),
47 mV (AND), 119 mV (keeper) and 164 mV (clock buffer); tt and fast have 60 mV or more on every
tail. At the crossings the least latch headroom is 3 mV at ff, 1.14 V and 105 C, 39 mV at ss
and -20 C, 72 mV with wcs and 46 mV with bcs passives. Hand runs of benches/outgate.sp, at the
crossings through the crossing configuration, 2026-12-21.

Three further steps raised the latch tails and broke the gate, so none was kept. A 0.45 V squared-clock swing (240 ohm) gave 35 to 46 mV and an extra output pulse
(136 crossings against 134, shortest pulse 61.6 ps at slow). Clock switches of 28 um and
AND devices of 30 um gave 56 to 86 mV at slow but 136 crossings and a 42.3 ps pulse at tt, and
with a 260 ohm, 2.3 mA clock buffer 34 to 41 mV and a 32.6 ps pulse at slow. Clock switches
of 28 um with AND devices of 24 um and the 320 ohm buffer kept tt whole (134 crossings,
73.2 ps) but gave 33 to 41 mV, 136 crossings and a 48.8 ps pulse at slow. The latches need
a lower stack, for example the clock switch and data pair folded so that each tail sits
under one device, which is a redesign of the gate and is left with its output_pulse rows.
