# mimlock

mimlock is a 6.0 GHz integer-N sub-sampling PLL with its own LDO, the clock source of a wide
stacked-memory PHY on a base die. It is designed in IHP SG13G2 1.2 V CMOS for a 1.2 V ±5 %
supply from -20 to 105 °C. A 200 MHz reference samples the buffered oscillator on two hold
capacitors, and a transconductance pump turns the held difference into charge on a passive
rppd and cap_cmim filter. No divider sits in the locked loop. A frequency-locked helper loop
of a TSPC divide-by-30, a three-state PFD and a plain pump pulls the oscillator in and then
hands over to the sampler.

## Block diagram

```
 ref_in 200M ─► refbuf ─┬─ smp, smpb (track low, hold high) ─────────────┐
                        ├─ ref_pfd ───────────► pfd ─► fllcp ─┐          │
                        └─ clk_ctl 100M (logic)         near  │          │
                                                              ▼          ▼
 cgm_bias ─► ib_*, vref ─► ldo ─► vddvco 0.95 V      lpf (rppd, cap_cmim) ◄─ sscp ◄─ sspd
                            │                             │ vctrl                    ▲
                            ▼                             ▼                          │
   coil (pi model) ═══ vco_core ◄─ band[3:0], tail[2:0]                              │
                            │ tank ──► peakdet ─► amp_ok                             │
                            ├─► cmlbuf A ─► outgate ─► clk_out_p/n 6 GHz             │
                            └─► cmlbuf B ─┬──────────────────────────────────────────┘
                                          └─► c2c ─► div30 (4 × div23) ─► 200M ─► pfd
                                                          └─► div4 ─► clk_wd 100M, cnt 50M
```

Each leaf block is one hand-written ngspice subcircuit under `ip/`, drawn from kit devices
only. `ip/div30.sp`, `ip/coil.sp` and `ip/mimlock.sp` are levels above the leaves. The coil is
an ideal pi model (1.0 nH, Q = 10 at 6 GHz) because the kit has no inductor model.

## Results

| row | bench | limit | worst | unit | corner | status |
|---|---|---|---|---|---|---|
| vco_low | vco | at most 5.85 | 5.361 | GHz | tt | met on the schematic |
| vco_high | vco | at least 6.15 | 6.3457 | GHz | fast | met on the schematic |
| vco_overlap | vco | at least 25 | 69.5 | % | slow | met on the schematic |
| loop_bw | model | at least 3, at most 6 |  | MHz |  | not measured |
| phase_margin | model | at least 50 |  | deg |  | not measured |
| jitter | model | at most 1.5 |  | ps |  | not measured |
| jitter_stretch | model | at most 1.1 |  | ps |  | not measured (stretch) |
| ripple_jitter | model | at most 0.3 |  | ps |  | not measured (stretch) |
| cold_start | model | at most 20 |  | us |  | not measured |
| ref_spur | spur | at most -40 |  | dBc |  | not measured |
| ref_spur_mismatch | spur | at most -40 |  | dBc |  | not measured |
| output_pulse | outgate | at least 65 |  | ps |  | not measured |
| output_pulse_mismatch | outgate | at least 65 |  | ps |  | not measured |
| lock_tt | loop | at least 0.2 | -8.8631 |  | tt | missed on the schematic |
| ratio_tt | loop | at least 29.9, at most 30.1 | 29.979 |  | tt | met on the schematic |
| divide_tt | loop | at least 29.99, at most 30.01 | 30.009 |  | tt | met on the schematic |
| lock_corners | loop | at least 0.2 | -8.8631 |  | tt | missed on the schematic |
| ratio_corners | loop | at least 29.9, at most 30.1 | 30.029 |  | fast | met on the schematic |
| divide_corners | loop | at least 29.99, at most 30.01 |  |  |  | not measured |
| power | loop | at most 35 | 19.513 | mW | tt | met on the schematic |
| model_agreement | loop | at most 20 |  | % |  | not measured |
| settle_start | settle | at least 10 |  | ps |  | not measured |
| settle_wander | settle | at most 1 |  | ps |  | not measured |
| settle_frequency | settle | at most 10 |  | ppm |  | not measured |
| logic_bench | logic | at most 0 |  |  |  | not measured |
| reset_x | logic | at most 0 |  |  |  | not measured |
| ref_loss_flag | logic | at most 16 |  |  |  | not measured |
| ref_loss_codes | logic | at most 0 |  |  |  | not measured |
| ref_loss_pump | logic | at most 0 |  |  |  | not measured |
| setup_slack | flow | at least 0 |  | ns |  | not measured |
| hold_slack | flow | at least 0 |  | ns |  | not measured |
| route_violations | flow | at most 0 |  |  |  | not measured |
| pd_linear_range | pdcp_linear | at least 0.3 | 0.4 | V | tt | met on the schematic |
| divider_counts | divider | at least 29.95, at most 30.05 |  |  |  | not measured |
| pfd_reset_delay | pfd_near | at least 150 | 210.47 | ps | fast | met on the schematic |
| pfd_near_m1000 | pfd_near | at most 0 | 0 |  | tt | met on the schematic |
| pfd_near_m600 | pfd_near | at most 0 | 0 |  | tt | met on the schematic |
| pfd_near_m200 | pfd_near | at least 1 | 1 |  | tt | met on the schematic |
| pfd_near_0 | pfd_near | at least 1 | 1 |  | tt | met on the schematic |
| pfd_near_p200 | pfd_near | at least 1 | 1 |  | tt | met on the schematic |
| pfd_near_p600 | pfd_near | at most 0 | 0 |  | tt | met on the schematic |
| pfd_near_p1000 | pfd_near | at most 0 | 0 |  | tt | met on the schematic |

Figures from the signoff run of commit d109d93 on a clean clone, which took 46 minutes on 8 cores (all figures from schematic transistor netlists; no row is from the model or an extracted layout yet). Rows without a figure are on the pending list. `doc/results.py` wrote the table from that run's `spec/table.md`.

The settling rows and divider_counts read "not measured" because the slow corner has no
working divider. Behind c2c, div30 counts 30 at tt only at 5.5 and 6.0 GHz (30.68 at 6.5 GHz
and 37.09 at 7.0 GHz) and at fast from 5.5 to 7.0 GHz (29.988 to 29.998). At the
other corners the settle bench gives a start error of 13.96 ps (tt) and 17.93 ps (fast), a
wander of 0.184 ps and 0.111 ps, and a frequency error of 1.91 ppm and 1.14 ppm, all within
the rows' limits. The ten-cycle transistor loop does not yet hold its phase: the oscillator
is still drifting from the start-up transient, and every open item is listed with its
reason in `signoff/pending`.


## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and the sign-off command
`signoff`, which the project uses as its sign-off tool. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending
list, `signoff/pending`.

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
| vco | command | 16 band codes by vctrl 0.2, 0.3, 0.5, 0.7 and 0.8 V at 50 steps a cycle, loaded by both buffers and the peak detector; range, overlap, K_VCO, pushing |
| loop | command | band search on the oscillator, a free-running run of the whole deck to set vctrl and the reference phase, then ten reference cycles with the pump on from a 10 ps phase error at 200 steps a cycle |
| settle | command | behavioural oscillator and divider fitted at the corner, every other loop block on transistors, from a 12 ps phase error for 100 reference cycles at 50 steps a cycle |
| pdcp_linear | deck | sampler and pump charge per cycle over a held difference of ±0.4 V |
| divider | deck | div30 through c2c from cmlbuf B with the sampler in place, at 5.5, 6.0, 6.5 and 7.0 GHz |
| pfd_near | deck | the PFD's near flag at UP/DN skews of 0, ±0.2, ±0.6 and ±1 ns, and the reset delay |

The divider's converter is held off until 20 ps into every run (port `en_div`), because with
its clock mid-rail the whole deck has no operating point that ngspice finds (see
`doc/failures/loop-no-operating-point.md`).

## Documents

- `doc/design_review.rst`: the review of the plan, a row per finding and the test that covers it.
- `doc/failures/`: one note per design failure met, with its cause and fix.
- `doc/plots/`: the lock transient and the tuning curves, with the scripts that draw them.
