# mimlock

mimlock is a 6.0 GHz integer-N sub-sampling PLL with its own LDO, the clock source of a wide
stacked-memory PHY on a base die. It is designed in IHP SG13G2 1.2 V CMOS for a 1.2 V ±5 %
supply from -20 to 105 °C. A 200 MHz reference samples the buffered oscillator on two hold
nodes, and a degenerated transconductance pump turns the held difference into charge on a
passive rppd and cap_cmim filter. No divider sits in the locked loop. A frequency-locked helper
loop of a TSPC divide-by-30, a three-state PFD and a plain pump pulls the oscillator in, and the
control logic then hands over to the sampler.

## Block diagram

```
 ref_in 200M ─► refbuf ─┬─ smp, smpb (track low, hold high) ──────────────┐
                        ├─ ref_pfd ───────────► pfd ─► fllcp ─┐           │
                        └─ clk_ctl 100M ─► logic (rtl/)  near  │           │
                                                               ▼           ▼
 cgm_bias ─► ib_*, vref, vvar ─► ldo ─► vddvco 1.0 V   lpf (rppd, cap_cmim) ◄─ sscp ◄─ sspd
                                   │                          │ vctrl                  ▲
                                   ▼                          ▼                        │
        coil (pi model) ═══ vco_core ◄─ band[3:0], tail[2:0], vvar                     │
                                   │ tank ──► peakdet ─► amp_ok                        │
                                   ├─► cmlbuf A ─► outgate ─► clk_out_p/n 6 GHz        │
                                   └─► cmlbuf B ─┬─────────────────────────────────────┘
                                                 └─► c2c ─► div30 (div2, 3 × div23) ─► 200M ─► pfd
                                                                 └─► div4 ─► clk_wd 100M, cnt 50M
```

Each leaf block is one hand-written ngspice subcircuit under `ip/`, drawn from kit devices
only. `ip/div30.sp`, `ip/coil.sp` and `ip/mimlock.sp` are levels above the leaves. The coil is
an ideal pi model (1.0 nH, Q = 10 at 6 GHz) because the kit has no inductor model. The logic is
synthesisable SystemVerilog under `rtl/` (see `rtl/README.md` for its ports, states and
registers), and `model/` holds the loop model, the noise budget and one real-number
SystemVerilog block per analog block.

## Results

RESULTS_TABLE

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Verilator and Icarus Verilog, and
the sign-off command `signoff`, which the project uses as its sign-off tool. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list, `signoff/pending`.

Run the typical-corner loop on transistors and draw its lock transient:

    make loop

Run the tests that CI runs (unit tests of the bench measurements, then `signoff run` on
`signoff/mimlock.toml` at every corner, then the pending list):

    make ci

`.ci/run` installs the packages that these need (Debian's patch, make and python3-venv; numpy,
scipy, matplotlib and pytest from PyPI into `build/venv`) and then calls `make ci`.

## Benches

| bench | kind | what it runs |
|---|---|---|
| vco | command | core fed by ldo and cgm_bias from VDD, both buffers and the peak detector as loads; 16 band codes by vctrl 0.2, 0.3, 0.5, 0.7 and 0.8 V at 50 steps a cycle in parallel workers, then a ±20 mV supply step and a 0.1 V vctrl step at the lock code; range, overlap, fine range, K_VCO, pushing, tuning pole, largest device voltage |
| loop | command | band from short runs around the expected code; a cheap run of the oscillator, LDO and bias whose averaged node voltages start the whole deck, with a current kick that puts the tank at its running swing; two short runs of the whole deck that trim vctrl and place the first reference edge on a falling crossing; then two runs of the whole deck, identical for three reference periods with the loop closed, after which the reference moves +10 ps or -10 ps, ten cycles at 100 steps a cycle; errors read by timing; correction from the half difference, drift from the mean; the model's step response on fits made alongside (agreement) |
| settle | command | behavioural oscillator and divider fitted at the corner, every other loop block on transistors, from a 12 ps phase error for 50 reference cycles at 50 steps a cycle; errors against the sampler's zero from an open-loop run |
| model | command | block fits at the corner, then the loop model (crossover, margin, closed-loop bandwidth, K_VCO and duty spread), the noise budget by source and the cold start of the logic around the real-number model |
| logic | command, no corners | the logic in Verilator around the real-number model: cold starts, reference stops in every state, a silent, late and untunable VCO, a band tie, a target out of range, a band step, a tail shift, a clk_ctl to clk_wd skew sweep and the register port; then the Icarus reset test |
| ldo | command | cgm_bias, ldo and vco_core at tail code 7 with the coil; dropout, ldo_ok threshold, PSRR at 1 MHz at the corner's supply and at 1.12 V, output noise over 1-20 MHz, start-up, a load step and the loop gain |
| pdcp_linear | command | cmlbuf B from a 6 GHz source behind 50 Ω drives the sampler, dummy and c2c; the pump, biased by cgm_bias, into vctrl; sampling phase stepped through ±46° of the falling zero; charge per cycle, Gm, linear range, leakage with the pump disabled |
| sspd | deck | the same drive; track bandwidth, held amplitude and K_PD about the lock point |
| divider | deck | div30 through c2c from cmlbuf B with the sampler, dummy, div4 and pfd in place, at 5.5, 6.0, 6.5 and 7.0 GHz; input cycles of every output period in a 60-cycle window, the worst printed |
| c2c | deck | c2c from cmlbuf B with the sampler and div30 in place at 7 GHz; high level, low level and duty of ck |
| pfd_near | deck | the PFD's near flag at UP/DN skews of 0, ±0.2, ±0.6 and ±1 ns, and the reset delay |

The clock decks and the loop decks set `rshunt=1e8`, because the whole deck has no operating
point that ngspice finds without it (see `doc/failures/div30-bench-operating-point.md`). The
divider's converter is held off for the first 0.2 ns of every run (port `en_div`). The loop
bench cannot restart a run from a saved state, because the kit's compact models have internal
nodes that no `.ic` line reaches (see `doc/failures/loop-restart-internal-nodes.md`).

`make crossings` runs each block's shortest bench at the crossings that the specification's
ranges allow (ss at -20 °C, ff at 105 °C with 1.14 V, and typical transistors with wcs and
with bcs passives), outside CI, and writes `doc/crossings.md`.

## Documents

- `doc/design_review.rst`: the review of the plan and of the first loop, a row per finding and
  the test that covers it.
- `doc/failures/`: one note per design failure met, with its cause and fix.
- `doc/attempts/`: the recorded attempts at rows that are still missed.
- `doc/plots/`: the lock transient, the tuning curves and the phase noise by source, with the
  scripts that draw them.
