# fllcp kept pumping after loss of reference with the reference stopped high

fllcp passed its enable through a latch that was open only while the reference was low, so that
en_fll's fall at handover could not cut a PFD pulse in flight. With the reference stopped high the
latch never opened again, and ref_lost's clearing of en_fll never reached the switches. The PFD
set DN on the next divider edge and, with no reference edge to reset it, held it, so the pump
sank its whole current from vctrl for as long as the reference stayed stopped. In the chip that
empties the 32 pF filter in about 60 ns and leaves the oscillator at the bottom of its band.

The fllcp_stop bench (fllcp with its own cgm_bias, refbuf with the sampler on its outputs, the
pfd, the divider input running at 200 MHz, vctrl held at 0.5 V, en_fll cleared 13 periods after
the last rising reference edge) showed it. From 50 ns after en_fll fell the current into vctrl
was -276.1, -243.9 and -310.6 uA at tt, slow and fast with the reference stopped high, and 10.9,
553 and 29.7 pA with it stopped low (hand runs of the bench with `signoff sim` on the fllcp of
commit 287f4c8). The logic bench had missed it, because it stopped the reference only low and
counted the logic's enables, not the pumps' current.

The latch now also opens once the reference has stayed high past a timer (rppd and cap_cmim,
charged while the reference is high and emptied while it is low). It opens 7.8, 9.8 and 6.2 ns
after the last rise at tt, slow and fast, longer than any high phase of a running reference, so
handover is unchanged. The same bench then reads 10.9, 553 and 29.7 pA with the reference
stopped either way. The handover bench gives the period whose clk_ctl edge clears en_fll 1.001,
0.999 and 1.000 times the charge of the period before, with UP still high 0.70, 0.87 and
0.59 ns after en_fll fell. These are hand runs of both benches with `signoff sim` at tt, slow and
fast on the changed circuit, 22 Dec 2026.

At the four crossings (ss, 1.14 V and -20 C; ff, 1.14 V and 105 C; tt with wcs and with bcs
passives) the latch opens after 9.80, 6.55, 9.25 and 6.50 ns, the pump reads 1.8, 698, 10.9 and
10.9 pA with the reference stopped, and the handover ratio stays within 1.000 +/- 0.001 (hand
runs with `benches/crossings.toml`). At ss and -20 C the stop bench's operating point converged
only with nodesets on the enable latch. At slow it still converges only through ngspice's
transient fallback, which signoff notes. A hand run of that deck with 1 GOhm shunts on every node
reached its operating point by source stepping and gave the same sink current and latch opening
(-244.19 uA and 9.805 ns), and an off current 500 pA lower, which is the shunt on the pump's side
of the ammeter.

The model's fllcp carries the same timer, and the logic bench now stops the reference high in
FLL_ACQ, HANDOVER, LOCK_WAIT and LOCKED and counts a pump as on while its own current differs
from its leakage. On the old model the two high stops with en_fll set failed, with the helper
pump on for 1.96 us after the flag.
