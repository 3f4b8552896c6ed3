# mimlock

mimlock is a 6.0 GHz integer-N sub-sampling PLL with its own LDO, the clock source of a wide
stacked-memory PHY on a base die. It is designed in IHP SG13G2 1.2 V CMOS for a 1.2 V ±5 %
supply from -20 to 105 °C. A 200 MHz reference samples the buffered oscillator on two hold
nodes, and a degenerated transconductance pump turns the held difference into charge on a
passive rppd and cap_cmim filter. No divider sits in the locked loop. A frequency-locked helper
loop of a divide-by-30, a three-state PFD and a plain pump pulls the oscillator in, and the
control logic then hands over to the sampler.

The oscillator's cross-coupled pairs are AC-coupled, so the core starts on 0.97 V at ss and
-20 °C. Their NMOS gates take vbn, a threshold-tracking level from the bias block, and their
PMOS gates a level from a common-mode loop inside the core.

The divide-by-30 departs from the specification's all-TSPC divider. Its first stage is a
two-level CML divide-by-2 (div2cml) behind a buffer of its own (cmlbuf C), followed by c2c at
2.75 to 3.5 GHz and a TSPC divide-by-15 of three 2/3 cells. No TSPC divide-by-2 on the kit
counts the oscillator's top frequency at the slow corner (see `doc/design_review.rst`, case
R3-6).

## Block diagram

```
 ref_in 200M ─► refbuf ─┬─ smp, smpb (track low, hold high) ──────────────────┐
                        ├─ ref_pfd ───────────► pfd ─► fllcp ─┐               │
                        └─ clk_ctl 100M ─► logic (rtl/)  near  │               │
                                                               ▼               ▼
 cgm_bias ─► ib_*, vref, vvar, vbn ─► ldo ─► vddvco 1.0 V   lpf (rppd, cap_cmim) ◄─ sscp ◄─ sspd
                                       │                          │ vctrl                  ▲
                                       ▼                          ▼                        │
        coil (pi model) ═══ vco_core (AC-coupled) ◄─ band[3:0], tail[2:0], vvar, vbn       │
                                       │ tank ──► peakdet ─► amp_ok                        │
                                       ├─► cmlbuf A ─► outgate ─► clk_out_p/n 6 GHz        │
                                       ├─► cmlbuf B ───────────────────────────────────────┘
                                       └─► cmlbuf C ─► div2cml ─► c2c 3 GHz ─► div15 ─► 200M ─► pfd
                                                                                  └─► div4 ─► clk_wd 100M, cnt 50M
```

Each leaf block is one hand-written ngspice subcircuit under `ip/`, drawn from kit devices
only. `ip/div15.sp`, `ip/coil.sp` and `ip/mimlock.sp` are levels above the leaves. The coil is
an ideal pi model (1.0 nH, Q = 10 at 6 GHz) because the kit has no inductor model. The logic is
synthesisable SystemVerilog under `rtl/` (see `rtl/README.md` for its ports, states and
registers), and `model/` holds the loop model, the noise budget, the sequencer's code choice in
Python (`model/codes.py`, which every bench uses to run at the codes the chip picks) and one
real-number SystemVerilog block per analog block.

## Drawn blocks

The sampler (sspd, with its dummy) and the pump (sscp) are drawn from the kit's PCells by two
short KLayout scripts, `layout/sspd.py` and `layout/sscp.py`, which `make layout` runs into
`build/layout/`. The sampler and its dummy are mirror images about one axis, with the hold nodes
facing across it, and the two sides of each are mirror images too. In the pump the bias diode,
tails and replicas share one interdigitated row with dummies, the output mirrors are
interdigitated about a middle tap, the sink mirror is split ABBA, and the 129 kΩ degeneration
resistor is a symmetric serpentine of twelve pieces. The sampler's hp and hn
leave its north edge and enter the pump's south edge, where the two blocks abut.

The sizes are the scripts' own; the areas and wiring capacitances are signoff's figures from the
drawn configuration in the clean-clone CI runs of commits 1ecf643 and e934490.

| block | size (µm) | area (µm²) | wiring capacitance (fF) |
|---|---|---|---|
| sspd | 46.6 × 18.8 | 877 | 70.0 |
| sscp | 93.8 × 92.5 | 8676 | 384.0 |

`signoff/mimlock_drawn.toml` (kind analog) holds both drawn blocks to zero DRC errors and an LVS
match, and each to one row of its own on its extraction: the sampler's track bandwidth and the
pump's DC transconductance. `signoff/mimlock.toml` gives both blocks their `layout` keys, so
every bench that includes them simulates their capacitance-only extraction, and the rest of the
chip stays schematic with estimated wire loads. The results table's netlist column says which.

<img src="doc/plots/layout_sspd.png" width="600" alt="sspd layout">
<img src="doc/plots/layout_sscp.png" width="400" alt="sscp layout">

## Results

| row | bench | limit | unit | tt | slow | fast | worst | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| vco_low | vco | at most 5.85 | GHz | 5.4884 | 5.4694 | 5.5072 | 5.5072 (fast) | schematic | met on the schematic |
| vco_high | vco | at least 6.15 | GHz | 6.4196 | 6.5061 | 6.3451 | 6.3451 (fast) | schematic | met on the schematic |
| vco_overlap | vco | at least 25 | % | 72.3 | 70.9 | 74.8 | 70.9 (slow) | schematic | met on the schematic |
| loop_bw | model | at least 3, at most 6 | MHz | 3.6154 | 2.971 | 4.245 | 2.971 (slow) | schematic | missed on the schematic |
| phase_margin | model | at least 50 | deg | 58.601 | 58.869 | 57.892 | 57.892 (fast) | schematic | met on the schematic |
| jitter | model | at most 1.5 | ps | 0.5052 |  |  | 0.5052 (tt) | schematic | met on the schematic |
| jitter_stretch | model | at most 1.1 | ps | 0.5052 |  |  | 0.5052 (tt) | schematic | met on the schematic (stretch) |
| (jitter added by 20 mV of 1 MHz supply ripple, peak) |  | at most 0.3 | ps |  |  |  |  |  | not measured (stretch) |
| cold_start | model | at most 20 | us | 13.5 | 15.22 | 14.81 | 15.22 (slow) | schematic | met on the schematic |
| ref_spur | spur | at most -40 | dBc | -62.24 | -61.03 | -65.41 | -61.03 (slow) | schematic | met on the schematic |
| ref_spur_mismatch | spur | at most -40 | dBc | -60.96 |  |  | -60.96 (tt sample 1) | schematic | met on the schematic |
| (least output high or low time through handover and a reference stop) |  | at least 65 | ps |  |  |  |  |  | not measured |
| (least output high or low time, mismatch samples) |  | at least 65 | ps |  |  |  |  |  | not measured |
| lock_tt | loop | at least 0.2 |  | 0.768 |  |  | 0.768 (tt) | schematic | met on the schematic |
| ratio_tt | loop | at least 29.9, at most 30.1 |  | 30.002 |  |  | 30.002 (tt) | schematic | met on the schematic |
| divide_tt | loop | at least 29.99, at most 30.01 |  | 30.001 |  |  | 30.001 (tt) | schematic | met on the schematic |
| lock_corners | loop | at least 0.2 |  | 0.768 | 0.5006 | 0.8426 | 0.5006 (slow) | schematic | met on the schematic |
| ratio_corners | loop | at least 29.9, at most 30.1 |  | 30.002 | 29.995 | 30.011 | 30.011 (fast) | schematic | met on the schematic |
| divide_corners | loop | at least 29.99, at most 30.01 |  | 30.001 | 30.001 | 29.999 | 30.001 (slow) | schematic | met on the schematic |
| power | loop | at most 35 | mW | 31.604 |  |  | 31.604 (tt) | schematic | met on the schematic |
| model_agreement | loop | at most 20 | % | 7.23 | 14.06 | 9.42 | 14.06 (slow) | schematic | met on the schematic |
| settle_start | settle | at least 10 | ps | 11.983 | 11.982 | 11.983 | 11.982 (slow) | schematic | met on the schematic |
| settle_wander | settle | at most 1 | ps | 0.7627 | 0.9343 | 0.605 | 0.9343 (slow) | schematic | met on the schematic |
| settle_frequency | settle | at most 10 | ppm | 7.9072 | 9.9527 | 6.258 | 9.9527 (slow) | schematic | met on the schematic |
| logic_bench | logic | at most 0 |  | 0 |  |  | 0 (tt) | configured | met |
| reset_x | logic | at most 0 |  | 0 |  |  | 0 (tt) | configured | met |
| ref_loss_flag | logic | at most 16 |  | 13 |  |  | 13 (tt) | configured | met |
| ref_loss_codes | logic | at most 0 |  | 0 |  |  | 0 (tt) | configured | met |
| ref_loss_pump | logic | at most 0 |  | 0 |  |  | 0 (tt) | configured | met |
| (worst setup slack, slow and fast corners, 5 % derate) |  | at least 0 | ns |  |  |  |  |  | not measured |
| (worst hold slack, slow and fast corners, 5 % derate) |  | at least 0 | ns |  |  |  |  |  | not measured |
| (violations after detailed routing) |  | at most 0 |  |  |  |  |  |  | not measured |
| vco_kvco | vco | at least 378, at most 462 | MHz/V | 402.6 | 423.5 | 400.9 | 400.9 (fast) | schematic | met on the schematic |
| vco_kvco_low | vco | at least 378, at most 462 | MHz/V | 381.4 | 397.9 | 381.9 | 381.4 (tt) | schematic | met on the schematic |
| vco_kvco_high | vco | at least 378, at most 462 | MHz/V | 423.8 | 449 | 419.8 | 449 (slow) | schematic | met on the schematic |
| vco_fine_range | vco | at least 250 | MHz | 218.3 | 231.9 | 214.5 | 214.5 (fast) | schematic | missed on the schematic |
| vco_tuning_pole | vco | at least 50 | MHz | 89.7 | 74.6 | 108 | 74.6 (slow) | schematic | met on the schematic |
| vco_pushing | vco | at least -150, at most 150 | MHz/V | 27.7 | -35 | 28.3 | -35 (slow) | schematic | met on the schematic |
| vco_device_voltage | vco | at most 1.5 | V | 1.603 | 1.519 | 1.684 | 1.684 (fast) | schematic | missed on the schematic |
| start_failures | vco_start | at most 0 |  | 0 | 0 | 0 | 0 (tt) | schematic | met on the schematic |
| vddvco_dip | vco_start | at most 30 | mV | 0.5 | 1.5 | 0.5 | 1.5 (slow) | schematic | met on the schematic |
| vbn_psrr | bias | at least 60 | dB | 63.868 | 62.477 | 68.004 | 62.477 (slow) | schematic | met on the schematic |
| vbn_noise | bias | at most 20 | nV/rtHz | 10.774 | 10.351 | 13.387 | 13.387 (fast) | schematic | met on the schematic |
| pgate_psrr | bias | at least 60 | dB | 67.39 | 63.757 | 74.831 | 63.757 (slow) | schematic | met on the schematic |
| pgate_noise | bias | at most 20 | nV/rtHz | 9.7593 | 9.1922 | 12.166 | 12.166 (fast) | schematic | met on the schematic |
| lock_drift | loop | at least -5, at most 5 | ps | 11.14 | -3.473 | 27.19 | 27.19 (fast) | schematic | missed on the schematic |
| vddvco | loop | at least 0.97, at most 1.03 | V | 1.004 | 0.9945 | 1.0073 | 1.0073 (fast) | schematic | met on the schematic |
| settle_final | settle | at least -2, at most 2 | ps | -0.566 | -0.352 | -0.312 | -0.566 (tt) | schematic | met on the schematic |
| loop_bw_kvco_low | model | at least 3, at most 6 | MHz | 3.9514 | 3.0737 | 4.5984 | 3.0737 (slow) | schematic | met on the schematic |
| loop_bw_kvco_high | model | at least 3, at most 6 | MHz | 3.4639 | 2.6757 | 4.0948 | 2.6757 (slow) | schematic | missed on the schematic |
| loop_bw_duty45 | model | at least 3, at most 6 | MHz | 3.3106 | 2.7258 | 3.8832 | 2.7258 (slow) | schematic | missed on the schematic |
| loop_bw_duty55 | model | at least 3, at most 6 | MHz | 3.9366 | 3.2352 | 4.62 | 3.2352 (slow) | schematic | met on the schematic |
| phase_margin_spread | model | at least 50 | deg | 57.824 | 58.413 | 57.266 | 57.266 (fast) | schematic | met on the schematic |
| ldo_fm_noise | model | at most 20 | Hz/rtHz | 14.306 | 17.004 | 12.681 | 17.004 (slow) | schematic | met on the schematic |
| vddvco_ldo | ldo | at least 0.97, at most 1.03 | V | 1.0038 | 0.9941 | 1.0069 | 1.0069 (fast) | schematic | met on the schematic |
| ldo_dropout | ldo | at most 110 | mV | 12.7 | 17.7 | 10.6 | 17.7 (slow) | schematic | met on the schematic |
| ldo_psrr | ldo | at least 40 | dB | 46.2 | 47.6 | 45.4 | 45.4 (fast) | schematic | met on the schematic |
| ldo_psrr_trough | ldo | at least 40 | dB | 44.8 | 47 | 44.6 | 44.6 (fast) | schematic | met on the schematic (stretch) |
| ldo_noise | ldo | at most 50 | nV/rtHz | 20.9 | 23.8 | 18.9 | 23.8 (slow) | schematic | met on the schematic |
| ldo_settle | ldo | at most 1 | mV | 0.37 | 0.33 | 0.454 | 0.454 (fast) | schematic | met on the schematic |
| ldo_ready | ldo | at most 2 | us | 1.266 | 1.596 | 0.971 | 1.596 (slow) | schematic | met on the schematic |
| ldo_ok_threshold | ldo | at least 0.9, at most 0.96 | V | 0.9328 | 0.9246 | 0.9327 | 0.9246 (slow) | schematic | met on the schematic |
| ldo_phase_margin | ldo | at least 45 | deg | 93.3 | 99 | 87.4 | 87.4 (fast) | schematic | met on the schematic |
| ldo_fast_phase_margin | ldo | at least 45 | deg | 72.4 | 73.7 | 69.7 | 69.7 (fast) | schematic | met on the schematic |
| ldo_start_dip | ldo | at most 30 | mV | 0.34 | 0.3 | 0.36 | 0.36 (fast) | schematic | met on the schematic |
| pd_linear_range | pdcp_linear | at least 0.3 | V | 0.448 | 0.355 | 0.541 | 0.355 (slow) | schematic | met on the schematic |
| pump_gm | pdcp_linear | at least 5.1, at most 7.7 | uS | 6.362 | 5.259 | 7.319 | 5.259 (slow) | schematic | met on the schematic |
| pump_off_leak | pdcp_linear | at most 5000 | pA | 462.1 | 122.3 | 556.5 | 556.5 (fast) | schematic | met on the schematic |
| pump_dc_gm | sscp | at least 5.1, at most 7.7 | uS | 6.5284 | 5.4508 | 7.4874 | 7.4874 (fast) | schematic | met on the schematic |
| sspd_amplitude | sspd | at least 0.3325, at most 0.3675 | V | 0.29223 | 0.2243 | 0.3545 | 0.2243 (slow) | schematic | missed on the schematic |
| sspd_track_bw | sspd | at least 15 | GHz | 13.901 | 9.2144 | 20.471 | 9.2144 (slow) | schematic | missed on the schematic |
| tail_headroom | sspd | at least 50 | mV | 124.53 | 86.277 | 143.25 | 86.277 (slow) | schematic | met on the schematic |
| lpf_resistance | lpf | at least 4.25, at most 5.75 | kohm | 4.9843 | 5.5621 | 4.4593 | 5.5621 (slow) | schematic | met on the schematic |
| lpf_zero | lpf | at least 0.75, at most 1.35 | MHz | 0.99706 | 0.81214 | 1.2383 | 0.81214 (slow) | schematic | met on the schematic |
| divider_counts | divider | at least 29.95, at most 30.05 |  | 30.011 | 30.014 | 30.009 | 30.014 (slow fclk=7000000000.0) | schematic | met on the schematic |
| divider_mid_level | divider | at most 25 | % | 14.1 | 18.9 | 10.9 | 18.9 (slow fclk=7000000000.0) | schematic | met on the schematic |
| divider_modulus_slack | divider | at least 25 | % | 86.3 | 44.5 | 66.5 | 44.5 (slow fclk=7000000000.0) | schematic | met on the schematic |
| still_edges | divider_still | at most 0 |  | 0 | 0 | 0 | 0 (tt) | schematic | met on the schematic |
| div15_reach | div15 | at least 3.9 | GHz | 5 | 4.175 | 5 | 4.175 (slow) | schematic | met on the schematic |
| c2c_high | c2c | at least 90 | % | 103.63 | 95.99 | 103.51 | 95.99 (slow) | schematic | met on the schematic |
| c2c_low | c2c | at least -10, at most 10 | % | -2.09 | 0.2 | -2.33 | -2.33 (fast) | schematic | met on the schematic |
| c2c_duty | c2c | at least 40, at most 60 | % | 47.74 | 45.91 | 48.5 | 45.91 (slow) | schematic | met on the schematic |
| pfd_reset_delay | pfd_near | at least 150 | ps | 288.52 | 398.9 | 212.55 | 212.55 (fast) | schematic | met on the schematic |
| pfd_near_m1000 | pfd_near | at most 0 |  | 0 | 0 | 0 | 0 (tt) | schematic | met on the schematic |
| pfd_near_m600 | pfd_near | at most 0 |  | 0 | 0 | 0 | 0 (tt) | schematic | met on the schematic |
| pfd_near_m200 | pfd_near | at least 1 |  | 1 | 1 | 1 | 1 (tt) | schematic | met on the schematic |
| pfd_near_0 | pfd_near | at least 1 |  | 1 | 1 | 1 | 1 (tt) | schematic | met on the schematic |
| pfd_near_p200 | pfd_near | at least 1 |  | 1 | 1 | 1 | 1 (tt) | schematic | met on the schematic |
| pfd_near_p600 | pfd_near | at most 0 |  | 0 | 0 | 0 | 0 (tt) | schematic | met on the schematic |
| pfd_near_p1000 | pfd_near | at most 0 |  | 0 | 0 | 0 | 0 (tt) | schematic | met on the schematic |
| fllcp_stop_high | fllcp_stop | at least -5000, at most 5000 | pA | 10.929 | 553.44 | 29.721 | 553.44 (slow) | schematic | met on the schematic |
| fllcp_stop_low | fllcp_stop | at least -5000, at most 5000 | pA | 10.929 | 553.44 | 29.721 | 553.44 (slow) | schematic | met on the schematic |
| fllcp_stop_high_sink | fllcp_stop | at least -350, at most -190 | uA | -276.12 | -244.24 | -310.54 | -310.54 (fast) | schematic | met on the schematic |
| fllcp_stop_low_sink | fllcp_stop | at least -350, at most -190 | uA | -276.12 | -244.24 | -310.54 | -310.54 (fast) | schematic | met on the schematic |
| fllcp_latch_open | fllcp_stop | at least 2.75 | ns | 7.8102 | 9.8046 | 6.1887 | 6.1887 (fast) | schematic | met on the schematic |
| fllcp_handover_ratio | fllcp_handover | at least 0.9, at most 1.1 |  | 1.0009 | 0.99945 | 1.0004 | 1.0009 (tt) | schematic | met on the schematic |
| fllcp_handover_in_flight | fllcp_handover | at least 100 | ps | 703.72 | 865.37 | 594.42 | 594.42 (fast) | schematic | met on the schematic |

Figures from the clean-clone CI run of commit 907741b. A corner's column holds the figure nearest its limit there, over every point the row sweeps. Rows without a figure are on the pending list; their words stand in brackets.

cold_start counts from the start of the logic bench's 1 µs supply ramp, with rst_n released at
its end, so a longer ramp or a later reset adds its own length. Hold rst_n low until VDD is within
its operating range (see `rtl/README.md`).

The sampler and the pump are simulated from their drawn layouts' extraction in every bench that
includes them (loop, settle, model, spur, pdcp_linear, sspd and sscp), and every other block
from its schematic. signoff's netlist column reads "schematic" for a bench that still has any
schematic block in it.

The whole transistor loop locks at every corner on the drawn sampler and pump. In the
clean-clone CI run of commit 907741b, started in lock, it removes 0.768, 0.501 and 0.843 of a
10 ps reference step within ten cycles at tt, slow and fast, counts 30.002, 29.995 and 30.011 VCO
cycles a reference cycle, and the model's step response follows it within 7.2 to 14.1 %. The mean
of the two stepped runs still moves by 11.1 ps at tt and 27.2 ps at fast against 5 ps
(`lock_drift`, pending). Every bench ran at tail code 0,
which the trim picks at every corner. The drawing costs the loop gain at slow, because the drawn
sampler's K_PD there is 0.484 V/rad against 0.584 on the schematic, so the loop bandwidth at slow
falls below 3 MHz (pending rows `loop_bw`, `loop_bw_kvco_high` and `loop_bw_duty45`). Part of
that loss is the extraction's and not the drawing's (see
`doc/failures/sspd-layout-shorted-device-junction.md`).

| figure, CI run | tt | slow | fast |
|---|---|---|---|
| lock_corners (correction), schematic sampler and pump (commit aaa0f8d) | 0.867 | 0.683 | 0.894 |
| lock_corners (correction), drawn sampler and pump (commit 1ecf643) | 0.769 | 0.500 | 0.841 |
| model_agreement (%), schematic sampler and pump (commit aaa0f8d) | 3.65 | 6.58 | 9.88 |
| model_agreement (%), drawn sampler and pump (commit 1ecf643) | 7.24 | 14.02 | 9.50 |

In the clean-clone CI run of commit 1ecf643 the spur bench, on the extracted sampler and pump,
reads the reference spur at -62.3, -61.0 and -65.3 dBc at tt, slow and fast, and at -61.0 to
-63.3 dBc in the five mismatch samples. The kickback through cmlbuf B into the tank sets it
(-65.0 dBc at tt), and vctrl's ripple adds -73.7 dBc.

In the clean-clone CI run of commit 907741b the whole `.ci/run` took 114.6 minutes of wall time
on 8 cores, and `time` gave 716.7 CPU minutes of user time and 3.5 of system time, far over the
3.3 CPU-hour limit (pending item `ci_cpu`). By bench, the command benches' `cpu_s` summed 599 CPU
minutes (spur 219, loop 173, settle 68, model 51, vco_start 27, vco 22, pdcp_linear 17, div15
11, ldo 9, logic 3), the deck benches took 77 minutes of ngspice time (divider 35, fllcp_stop 14,
sspd 11, pfd_near 6, divider_still 4, c2c 4, fllcp_handover 3), and the five faults 43. Every
bench took 2.3 to 3.5 times its CPU time in the clean-clone CI run of commit 1ecf643, which took
43 minutes and 261 CPU minutes. That includes the divider deck, whose blocks and bench have not
changed since (160 to 183 s a point against about 50 s), so the machine ran that much slower. The
spur bench repeats the loop bench's code choice and start in each of its eight runs. CI runs each
bench's simulations one at a time, because signoff already runs a bench on every core.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Verilator and Icarus Verilog, and
the sign-off command `signoff`, which the project uses as its sign-off tool. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list, `signoff/pending`.

Run the typical-corner loop on transistors and draw its lock transient:

    make loop

The bench's progress lines are printed as the run writes them. In the clean-clone CI run of
commit 907741b the typical loop took 57 CPU minutes, running its simulations one at a time;
`make loop` runs its two stepped runs side by side. The plot is written to
`build/plots/lock_tt.png`; `make loop PLOTS=doc/plots` refreshes the committed one, which comes
from the clean-clone CI run of commit 1ecf643.

Run the tests that CI runs (unit tests of the bench measurements, the layouts, `signoff run` on
`signoff/mimlock_drawn.toml` and then on `signoff/mimlock.toml` at every corner, then the pending
list):

    make ci

`.ci/run` installs the packages that these need (Debian's patch, make and python3-venv; numpy,
scipy, matplotlib, pytest and klayout from PyPI into `build/venv`) and then calls `make ci`. The layouts are drawn
with KLayout's Python package, which `build/venv` takes from PyPI too.

## Benches

Every bench runs at the band and tail codes that the sequencer's rules (`model/codes.py`) pick
from that corner's own oscillator runs: band search at the preset vctrl and tail code 7, the
descending trim against peakdet's amp_ok, then the band re-check. Each prints the codes and the
trials that chose them.

| bench | kind | what it runs |
|---|---|---|
| vco | command | core fed by ldo and cgm_bias from VDD, all three buffers and the peak detector as loads; 16 band codes at vctrl 0.2 and 0.8 V and the lock code at 0.3, 0.5 and 0.7 V at 50 steps a cycle, read from 1.2 ns runs, with 2.2 ns runs for the gain and reach points, then supply and vctrl steps at the lock code; range, overlap, fine range, K_VCO, pushing, gain from vbn, tuning pole, and the largest device voltage with vctrl from 0 V to VDD |
| vco_start | command | the core on the real ldo and cgm_bias with no hold capacitor, from a kick of a few mV, every band code at vctrl 0.2 V and the lock code at 0.5 V, at the trim's pick and the code below it; codes that do not start, time to 90 % of the steady amplitude, vddvco's dip |
| bias | deck | cgm_bias with the core's gate-bias loads; vbn's and the PMOS gate line's supply rejection at 1 MHz and noise over 1-20 MHz |
| loop | command | codes from 3 ns runs of the top level's oscillator, then one run 0.1 V away for K_VCO; a cheaper run of the top level without its divider, detectors and reference buffer, whose averaged node voltages start the whole deck, with the tank at its running common mode, vbn and vvar at their sources' levels and vbp where its slew stops; short runs that start every resistor-biased core node where the kick leaves it; vbn held at its source's level through 100 Ω until 10-14 ns; a whole-deck probe that trims vctrl after the kick and one of 18 ns with the reference running and the pump off that trims it for the step's time and places the first reference edge on a falling crossing; two runs identical for three reference periods with the loop closed, then the reference moved +10 ps or -10 ps, ten cycles at 50 steps a cycle; errors by timing; correction from the half difference, drift from the mean; the model's step response on fits made alongside (agreement) |
| spur | command | codes and K_VCO as in the loop bench; the top level without its divider chain and helper pump, started as the loop bench starts its whole deck; a 20 ns run with the pump off gives the running frequency, and the reference runs at a thirtieth of it; two pumped runs of three reference periods, sampling at the hold nodes' falling crossing and 10 ps later, read over the last two and taken to the phase of zero net pump charge; vctrl's ripple at the reference frequency through K_VCO, and the tank's own phase deviation less the ripple's share as the kickback, the two sidebands added as magnitudes |
| settle | command | codes chosen as in the loop bench; behavioural oscillator fitted at those codes, with the fitted varactor capacitance behind the fitted tuning pole on its vctrl port, and a behavioural divider with the delay of cmlbuf C, div2cml, c2c and div15; cmlbuf B, sampler, pump, filter, reference buffer, PFD and helper pump on transistors; the sampler's zero timed with the pump off, then four five-cycle runs with vctrl held give the phase where the pump's charge per cycle is zero; from 12 ps off that zero for 60 reference cycles at 12 steps a cycle; a dead or inverted pump refused |
| model | command | block fits at the picked codes, then the loop model (crossover, margin, closed-loop bandwidth, K_VCO and duty spread), the noise budget by source and the cold start of the logic around the real-number model |
| logic | command, no corners | the logic in Verilator around the real-number model on parameter files written from the model bench's fits: cold starts, a reference stop in each of the eleven states (the re-check after LOCKED with a two-code and a four-code band step), stops with the reference held high in FLL_ACQ, HANDOVER, LOCK_WAIT and LOCKED, two disturbances in a row, a dead tail code below the pick, the trim on each corner's amplitude table, silent VCO cases with the divider's free-run, a band tie, a target out of range, a band step, a tail shift, a clk_ctl to clk_wd skew sweep and the register port; then the Icarus reset test |
| ldo | command | cgm_bias, ldo and vco_core at tail code 7 with the coil; dropout, ldo_ok threshold, PSRR at 1 MHz at the corner's supply and at 1.12 V, output noise over 1-20 MHz, start-up, a load step, the start step of the core from a small kick, and the gain of both loops |
| pdcp_linear | command | cmlbuf B from a 6 GHz source behind 50 Ω drives the sampler and dummy; the pump, biased by cgm_bias, into vctrl; sampling phase stepped through ±60° of the falling zero in one run at 25 steps a cycle; charge per cycle, Gm, linear range, leakage with the pump disabled |
| sspd | deck | the same drive at 50 steps a cycle; track bandwidth, held amplitude, K_PD about the lock point and the buffer's tail headroom |
| sscp | deck | the pump alone at DC, biased from cgm_bias, at the held common mode; its transconductance |
| lpf | deck | the loop filter, its preset from cgm_bias's vref; its resistance and zero frequency |
| divider | deck | cmlbuf C, div2cml, c2c and div15 with div4 and the PFD's flip-flop as loads and wire loads on every node, at 5.5, 6.0, 6.5 and 7.0 GHz; a window of 20 output periods after the start-up; the first div23 cell's modulus slack and its longest mid level |
| divider_still | deck | the same chain on a still tank with en_div high; clk_wd edges (none allowed) |
| div15 | command | div15 from c2c's drive; the highest clock it counts 15 at |
| c2c | deck | c2c behind div2cml at a 7 GHz oscillator, loaded by div15; high level, low level and duty of ck |
| pfd_near | deck | the PFD's near flag at UP/DN skews of 0, ±0.2, ±0.6 and ±1 ns, and the reset delay |
| fllcp_stop | deck | two copies of the helper loop's chain (its own cgm_bias, refbuf with the sampler and the main pump's and-gate on its outputs, the PFD, fllcp and the logic's and-gate on en_fll), the reference from 50 Ω with 100 ps edges stopped high after a rise in one and low after a fall in the other, the divider input still running at 200 MHz, vctrl held at 0.5 V, en_fll cleared 13 periods after the last rise; the current into vctrl while the PFD holds DN and from 50 ns after en_fll falls, and the time to the enable latch's opening |
| fllcp_handover | deck | one such chain with the reference running and the divider 0.3 ns behind it, en_fll cleared by a logic flip-flop on a clk_ctl edge; the net charge of that period against the one before, and how long UP stays high after en_fll falls |

The clock decks set `rshunt`, because a deck with the divider has no operating point that
ngspice finds without it (see `doc/failures/div30-bench-operating-point.md`). The loop decks
put 100 MΩ only on the divider's, detector's, reference buffer's and samplers' nodes, because a
shunt on every node pulls vvar and the regulator's reference filter low (see
`doc/failures/loop-frequency-drift-after-start.md`). The divider's converter is held off for
the first 20 ps of every loop run (port `en_div`). The loop bench cannot restart a run from a
saved state, because the kit's compact models have internal nodes that no `.ic` line reaches
(see `doc/failures/loop-restart-internal-nodes.md`).

`make crossings` runs each block's shortest bench at the crossings that the specification's
ranges allow (ss at -20 °C, ff at 105 °C with 1.14 V, and typical transistors with wcs and
with bcs passives), outside CI, and writes `doc/crossings.md`. That record predates the
AC-coupled core, the divider chain and the re-biased buffers and was not run again; the hand
runs of each block at the crossings are in the pending list.

## Documents

- `doc/design_review.rst`: the reviews of the plan, of the first loop and of every corner, a
  row per finding and the test that covers it.
- `doc/failures/`: one note per design failure met, with its cause and fix.
- `doc/attempts/`: the recorded attempts at rows that are still missed.
- `doc/convergence.md`: the checks behind each bench's time step.
- `doc/crossings.md`: the block benches at the crossing corners (generated by `benches/crossings.py`).
- `doc/plots/`: the lock transient, the tuning curves, the phase noise by source and the two
  layouts, with the scripts that draw them.
