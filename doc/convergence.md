# Time steps of the benches

Each transient bench takes a fixed largest time step, given in steps of one 6 GHz VCO cycle. The
steps were chosen by running the same deck at two steps and comparing the figures that the bench
prints. The runs below were made by hand with `signoff sim` at the typical corner on 2026-12-21.

| bench | steps a VCO cycle | checked against | largest change seen |
|---|---|---|---|
| loop (whole transistor deck) | 50 | 100 | 0.08 ps in the half difference, 1.1 ps in the mean |
| settle (behavioural VCO and divider) | 12 | 25 (and 25 against 50) | 0.017 ps in the wander, 0.17 ppm in the frequency error |
| settle's divider delay run | 25 | 50 | 1 ps in the delay |
| pdcp_linear (sampler and pump) | 25 | 50, and 50 against 111 (1.5 ps) | 0.001 uS in Gm, 1 mV in the linear range |
| sspd (sampler deck) | 50 | 111 (1.5 ps) | 0.1 % in the slope, 0.04 % in the held amplitude |
| vco (runs shortened, see below), model oscillator runs | 50 and 40 | not checked again (32 tried for the model, below) | |
| vco detector threshold deck | 6 | 20 | 2 mV in the threshold |
| model noise budget (kicked and stepped oscillator runs) | 30 | 36 | 0.0026 ps in the jitter |
| code choice (oscillator runs of the top level in the loop and settling benches) | 32 | 40 | 5.4 MHz, a tenth of a count |
| spur (pump-off and pumped runs of the oscillator, sampler and pump) | 50 | 100 | 0.54 dB in the spur |
| divider (steps of its own clock, slow, 7 GHz) | 15 | 40, 25 and 20 | 0.0002 in the ratio, 0.1 % in the mid-level and slack figures |

## Loop bench

The 100-step figures are those of the clean-clone CI run of commit 76d82d6 at tt. The 50-step
run is a hand run of the same bench on commit 02d443b, whose loop bench differs from 76d82d6's
only in comments and in how it loads the model, with `--steps 50`.

| figure | 100 steps | 50 steps |
|---|---|---|
| vctrl after the trim (V) | 0.5504 | 0.5648 |
| half difference at the step (ps) | 9.927 | 9.923 |
| half difference 10 cycles later (ps) | 0.795 | 0.757 |
| largest change of the half difference over the ten cycles (ps) | | 0.078 |
| correction | 0.9200 | 0.9237 |
| drift (ps) | 3.251 | 4.069 |
| model agreement (%) | 3.28 | 3.61 |
| ratio | 29.9964 | 29.9969 |
| vddvco (V) | 1.0041 | 1.0041 |
| power (mW) | 22.703 | 22.700 |
| CPU (s) | 2405 | 1678 |

The coarser step lowers the oscillator's frequency in the simulation by about 6 MHz, which the
bench's trim of vctrl takes out (0.5648 V against 0.5504 V). The half difference, which the
correction and the model agreement are taken from, moves by less than 0.1 ps. The mean of the
two runs, which the drift is taken from, moves by up to 1.1 ps. It climbs from the timed start
towards the loop's own zero, and an estimate from its approach puts that zero about 1 ps farther
from the timed start at 50 steps than at 100. In the hand runs of the 50-step bench the drift was 4.07, -0.43 and 3.74 ps at tt, slow and
fast, against its 5 ps row.

The same bench then found its whole-deck operating points by gmin stepping before source
stepping. At tt that gave the same figures to the last printed digit and took the bench from
1678 to 1592 CPU seconds.

An earlier check of 100 against 200 steps, made before the whole deck's start was mended, moved
the half difference by at most 0.03 ps and the oscillator by 37 kHz.

## Settling bench

The 50-step figures are those of the clean-clone CI run of commit 76d82d6 at tt (50 cycles). The
25-step run is a hand run of 40 cycles on the working tree of 2026-12-21, in which the div23 cell
was being revised; that moved the fitted divider delay from 652 to 728 ps, and the divider drives
only the PFD in this deck.

| figure | 50 steps | 25 steps |
|---|---|---|
| timed zero (ps) | 42.11 | 42.16 |
| charge zero (ps) | 48.929 | 48.925 |
| error at cycles 1, 10, 20, 30, 40 (ps) | 11.94, 2.30, -1.11, -1.37, -1.04 | 11.94, 2.25, -1.10, -1.34, -1.01 |
| CPU (s) | 1402 (50 cycles) | 999 (40 cycles) |

The bench runs 50 cycles at 25 steps. A 40-cycle run at fast read 8.1 ppm over its last 20
cycles against 7.2 ppm over the last 20 of 50, because the error's slow tail is steeper earlier.

The bench then ran 60 cycles at 25 steps. The 12-step run below is `signoff sim` of commit
a8b0d2a at tt (2026-12-21, 21:36 UTC), and the 25-step run that of commit efa6516 (21:05 UTC), both
with two workers on an idle machine. Besides the step, commit a8b0d2a reads the held charge at the
third pumped cycle of a four-cycle run instead of the mean of the third and fourth of a five-cycle
run, and runs the divider's delay at 25 steps instead of 50.

| figure | limit | 25 steps | 12 steps | change | a tenth of the margin |
|---|---|---|---|---|---|
| start error (ps) | at least 10 | 11.983 | 11.983 | 0 | 0.20 |
| final error (ps) | -2 to 2 | -0.636 | -0.653 | 0.017 | 0.14 |
| wander (ps) | at most 1 | 0.5225 | 0.5054 | 0.017 | 0.048 |
| frequency error (ppm) | at most 10 | 5.4108 | 5.2385 | 0.17 | 0.46 |
| timed zero (ps) | | 41.754 | 42.312 | 0.56 | |
| charge zero (ps) | | 48.652 | 48.803 | 0.15 | |
| divider delay (ps) | | 862 (50 steps) | 863 (25 steps) | 1 | |
| cpu_s | | 690.5 | 400.1 | | |

The two zeros move with the step because the tank's buffer and the sampler see a coarser sine,
and every error of the settling run is taken from the run's own charge zero, so the rows do not.
The shorter held-charge runs were checked on the 25-step runs themselves: read at the third pumped
cycle alone, the four runs put the zero at 48.635 ps against 48.652 ps from the mean of the third
and fourth. The charge grew by 0.2 % from the third to the fourth cycle.

A run at 10 steps a cycle (working tree, 22:03 UTC, with the open run cut to two cycles) gave a
wander of 0.3951 ps and 4.1401 ppm, 0.11 ps and 1.1 ppm from the 12-step figures, so 10 steps fail
the check; it took 384.3 CPU seconds. In a run of the open deck alone at tt, 10 steps took 5808
solver iterations, 12 steps 6268 and 8 steps 6502, because more steps are rejected as they grow.

The open run, which only centres the held-charge runs, was then cut from four cycles to two
(commit fdbcace, `signoff sim` at tt, 22:17 UTC). Against commit a8b0d2a the charge zero moved from
48.803 to 48.800 ps, the final error from -0.653 to -0.650 ps, the wander from 0.5054 to 0.5053 ps
and the frequency error from 5.2385 to 5.2372 ppm.

Held-charge runs of three cycles with the pump on from the first sampling edge, read at the third
pumped cycle, were tried on the decks of that run (hand runs, 22:38 UTC). They put the zero at
48.611 ps against 48.800 ps, more than a tenth of the final error's margin, so the pump still
starts half a period after the first edge.

The settling run keeps its 60 cycles. Over the last 20 of the first 50 cycles of the 25-step run at
tt the wander reads 0.92 ps against 0.52 ps over the last 20 of 60, so a shorter run would lose the
wander row at slow, where the error's slow tail is largest.

## Sampler and pump benches

The pdcp_linear bench at 50 steps gave Gm 6.479 uS, a linear range of 0.459 V and 2.7 % error at
0.3 V at tt, the same as at 1.5 ps, and 5.449 uS and 0.352 V at slow against 5.445 uS and 0.353 V
in the CI run of commit 76d82d6. Its phase sweep now runs in two parts side by side, each with
four lead periods; against the single sweep of that CI run, Gm moved from 6.468 to 6.479 uS and
the error at 0.3 V from 2.42 to 2.70 % at tt, both at 1.5 ps. The sspd deck at 50 steps gave a slope amplitude of 0.3366 V and
a held amplitude of 0.3182 V at tt, against 0.3363 V and 0.3181 V at 1.5 ps.

## Code choice

The loop and settling benches choose their codes from 3 ns oscillator runs of the top level,
vctrl at the filter's preset, read over their last 1.2 ns. One run at band 8, tail 0 at tt, with
the regulator preloaded by 1.1 mA, gave 6.0701 GHz at 40 steps a cycle over 3.5 ns and 6.0647 GHz
at 32 steps over 3 ns (hand runs on the working tree of 2026-12-21, before the AC-coupled core). A
count of the band counter is 46.9 MHz, so the coarser step moves a count by about a tenth. At 25
steps the run stopped with a time step too small. amp_ok rose 1.5 ns after the kick at tail 7 in
a 5 ns run.

The runs stay at 3 ns. In hand runs of the code choice alone on commit a8b0d2a (2026-12-21, 21:30
UTC), amp_ok rose 1.92-2.05 ns into the run at tt, 2.57-2.85 ns at slow and 1.41-1.46 ns at fast.
The run reads amp_ok over the last tenth of its window, from 2.88 ns, so a shorter run would read
amp_ok low at slow and end the trim early. Note that at slow the latest rise (band 9, tail 0 with
vctrl held at 0.35 V) lies only 0.03 ns before that reading starts. Read over the first 2.4 ns
of the 3 ns runs at tt (settling bench of commit efa6516), every visited code gave the same count,
swing and amp_ok as the whole run, and a frequency 0.6-1.9 MHz higher.

Every run after the first now starts from the first run's own operating point (commit d234fae).
From the shunted operating point that the runs took before, each run at slow (13 of 14) and fast
(14 of 14) fell back to gmin stepping, about 1600 iterations. At fast the settling bench then chose
the same codes, every visited frequency was the same to the printed 0.1 MHz, and its rows moved by
at most 0.0007 ps and 0.006 ppm (`signoff sim` of commits fdbcace and d234fae, 22:32 and 22:45 UTC).
At tt and slow the settling rows printed the same figures with both commits.

## Divider bench

The divider bench takes 40 steps a cycle of its own clock, fclk. It was run at the slow corner
at 7 GHz with 40 steps (`signoff sim`, commit f5bb60b) and by hand with 80 and 25 steps on the
same circuit.

| figure | 80 steps | 40 steps | 25 steps |
|---|---|---|---|
| div_ratio | 30.0135 | 30.0135 | 30.0134 |
| div_mid_level_pct | 18.7 | 18.7 | 18.7 |
| div_modulus_slack_pct | 44.6 | 44.6 | 44.6 |
| ngspice elapsed time (s) | 373 | 174 | 165 |

## Run lengths and steps cut for CI time

Each cut below was checked the same way: the figures of one bench at the old and the new setting,
at the corner named, with the change held to less than a tenth of the figure's distance from its
limit (for a missed row, from the limit it misses). The runs were made on 2026-12-21 with
`signoff sim` and two workers, or by hand on the decks that those runs wrote.

### Oscillator bench

The points that choose the codes, sweep the bank and step the supply run for 1.2 ns and are read
over their last 0.8 ns. After the kick the frequency still drifts by a few tenths of a MHz for about
2 ns, with a sign that follows vctrl, as the varactors' coupling settles. Read over 0.4 to 1.2 ns
instead of 0.5 to 2.2 ns, the points of the lock band at tt moved by -0.3 MHz at vctrl 0.2 V and
+0.2 MHz at 0.8 V, and the smaller gain of the two halves moved from 381.38 to 380.17 MHz/V, against
a tenth of its margin of 0.34 MHz/V. The three gain points (vctrl 0.3, 0.5 and 0.7 V at the lock
code) so keep their 2.2 ns runs, and so do the four reach points (top tail code, codes 0 and 15,
vctrl 0 and VDD), which give the largest device voltage: read over the shorter window it came out 9
mV lower at tt and 6 mV lower at slow. The tuning step runs for 12 ns instead of 13, which still
leaves the 10 ns the fit needs to read a 50 MHz pole (89.78 MHz from the first 10 ns of the 13 ns
runs at tt, against 89.69 MHz from all of them). At 25 steps a cycle the same pole read 97.6 MHz, so
the tuning step stays at 50. The vbn step runs were dropped, because no row reads them. The detector
threshold deck runs at 6 steps a cycle: 0.3977 V against 0.3957 V at 20 steps, where the trim's
closest decision at tt is 0.43 V away.

| figure at tt | commit efa6516 (21:07 UTC) | commit 9feac6d (22:14 UTC) | tenth of the margin |
|---|---|---|---|
| lock code, tail code | 9, 0 | 9, 0 | |
| amp_ok threshold (V) | 0.3957 | 0.3977 | |
| lowest frequency (GHz) | 5.4885 | 5.4883 | 0.036 |
| highest frequency (GHz) | 6.4195 | 6.4195 | 0.027 |
| overlap (%) | 72.2 | 72.3 | 4.7 |
| least fine range (MHz, missed) | 217.9 | 218.3 | 3.2 |
| gain, low half, high half (MHz/V) | 402.6, 381.4, 423.8 | 402.6, 381.4, 423.8 | 2.5, 0.34, 3.8 |
| pushing (MHz/V) | 23.5 | 27.7 | 12.7 |
| tuning pole (MHz) | 89.7 | 89.7 | 4.0 |
| largest device voltage (V, missed) | 1.603 | 1.603 | 0.010 |
| cpu_s | 271.8 | 153.1 | |

The pushing figure moved by 4.2 MHz/V because its two points are now read earlier after the kick. At
slow the same bench (commit 9feac6d) gave the gains 423.5, 397.9 and 449.0 MHz/V, the pole 74.6 MHz,
the device voltage 1.519 V and the pushing -35.0 MHz/V, against 423.5, 397.9, 449.0, 74.6, 1.519 and
-38.9 in the results table before this change. At fast it gave 400.9, 381.9 and 419.8 MHz/V, 108
MHz, 1.684 V and 28.3 MHz/V, against 400.9, 381.9, 419.8, 108, 1.684 and 20.9 there. Each of the
three corners took 153 to 161 CPU seconds.

### Oscillator start-up bench

The start runs end at 10 ns instead of 12. The slow corner's runs of the 12 ns bench (commit
dffcc9a, 21:47 UTC) were read again cut at 10 ns: every code still starts, the slowest start is
still band 0 at 3.52 ns, and the deepest dip reads 1.47 mV instead of 1.63 mV against 30 mV. Cut at
8 ns, four bands were not yet steady over the last two 2 ns spans. The code choice shares the
oscillator bench's shorter runs and threshold deck. At tt the bench of commit 122a7e1 printed the
same figures as that of commit efa6516 (no failure, slowest start 2.13 ns, dip 0.5 mV) in 196.2 CPU
seconds against 287.4, and at slow (commit 9feac6d) no failure, 3.52 ns and 1.5 mV in 180.1 s. At
fast the lock code's start stopped on a time step too small at 1.48 ns, as recorded before, and the
bench now runs only that start again at 50 steps, not the whole session. At 20 steps a cycle instead
of 25 the starts at slow gave the same figures (slowest start 3.53 ns, dip 1.5 mV) in 167.9 CPU
seconds against 180.1, but at fast every start stopped on a time step too small near 1.9 ns (commit
f007b77 with 20 steps, 22:28 and 22:31 UTC), so the starts stay at 25 steps.

### Sampler and pump bench

The sweep runs as one part of 4 lead periods and 24 points instead of two parts side by side, the
quadrature runs stop at 8.6 ns, just after their hold window, and the leakage runs average over
one reference period from 3.5 ns. The step is 25 steps a VCO cycle.

| figure at tt | commit efa6516, 50 steps, two parts | one part, 50 steps | one part, 25 steps | tenth of the margin |
|---|---|---|---|---|
| Gm (uS) | 6.444 | 6.429 | 6.430 | 0.126 |
| linear range (V) | 0.462 | 0.462 | 0.461 | 0.016 |
| error at 0.3 V (%) | 3.32 | 2.95 | 2.99 | |
| leakage (pA) | 2.1 | 2.3 | 2.3 | 500 |
| cpu_s | 129.6 | 106.0 | 61.5 | |

### Divider bench

The deck's run.sp of the slow corner at 7 GHz, as `signoff sim` wrote it on commit efa6516 (40
steps, 21:31 UTC), was run again by hand at fewer steps of its own clock.

| figure | 40 steps | 25 steps | 20 steps | 15 steps | tenth of the margin |
|---|---|---|---|---|---|
| div_ratio | 30.0130 | 30.0129 | 30.0130 | 30.0132 | 0.0037 |
| div_mid_level_pct | 18.8 | 18.8 | 18.9 | 18.9 | 0.62 |
| div_modulus_slack_pct | 44.7 | 44.6 | 44.6 | 44.5 | 1.97 |
| ngspice elapsed time (s) | 109.8 | 68.4 | 60.3 | 49.7 | |

The deck takes 15 steps. At tt the whole bench (the deck of commit dffcc9a at 20 steps, 21:58 UTC,
and of commit 1beff27 at 15 steps, 22:00 UTC) moved the mid-level figure by at most 0.2 % and the
slack by at most 0.2 % over the four clocks, and the ratio not at all, while each run fell from
about 65 to 50 s. The first output edge came at 13.75 ns at 7 GHz and 13.78 ns at 5.5 GHz at slow,
so the window now opens on the first output edge after 13 ns instead of 16 ns, and the run ends 634
input cycles after 13 ns, the latest that window can close.

### Spur bench

The spur bench reads the reference spur from two pumped runs of three reference periods, over the
last two, at 50 steps a VCO cycle. The step and the window were first checked on an earlier
form of the bench with one pumped run at the hold capacitors' crossing (`signoff sim` at tt of
commit 2ef3238, 02:20 UTC on 2026-12-22), whose probe and pumped decks were run again by hand at
other steps. The window was then cut from three lead periods and four read periods to two and
three, on the waveforms of that run, and later to one and two, to keep CI's CPU time down.

| setting | ref_spur_dbc | CPU of the probe and pumped run (s) |
|---|---|---|
| 100 steps | -58.18 | 254.6 |
| 50 steps | -58.52 | 149.9 |
| 32 steps | -58.84 | 118.6 |
| 25 steps | stops with a time step too small 0.8 ns after the kick | |
| read from the 2nd period, 2, 3 or 4 periods long | -58.06 to -58.43 | |
| read from the 3rd period, 2, 3 or 4 periods long | -58.36 to -58.59 | |

The bench now takes the spur from two pumped runs, at the hold capacitors' crossing and 10 ps
later, at the phase where the pump's net charge per period is zero. The probe and both pumped decks
of its tt run (`signoff sim` of commit ba24230, 02:45 UTC) were run again at 100 steps by hand: the
spur read -64.62 dBc against -65.16 dBc, and the zero of charge lay 7.70 ps after the crossing
against 7.67 ps. The bench keeps 50 steps. The 32-step runs saved a fifth of the CPU time, but
25 steps failed at tt, so 32 steps would leave little margin at the other corners and samples.

A run with the reference held low, which samples nothing, reads the bench's floor:
a phase tone of 51 urad at the reference frequency, -91.9 dBc, on the decks of commit ba24230 at
tt (hand run, 02:52 UTC).

## Model bench

The runs below are `signoff sim` of the model bench at tt with two workers on an idle machine
(2026-12-21): commit efa6516 at 21:16 UTC, the same with the model's oscillator runs at 32 steps a
cycle and the noise budget's kicked runs at 30 (working tree, 21:45 UTC), and commit e6a5b87 at
22:00 UTC, whose oscillator runs stay at 40 steps and start their operating points from a written
one, with the kicked runs at 30.

| figure | limit | efa6516 | 32 and 30 steps | e6a5b87 |
|---|---|---|---|---|
| bw_mhz | 3 to 6 | 3.9150 | 3.9752 | 3.9150 |
| pm_deg | at least 50 | 58.4401 | 58.465 | 58.44 |
| jitter_ps | at most 1.5 | 0.4839 | 0.4827 | 0.4865 |
| cold_start_us | at most 20 | 13.5 | 14.86 | 13.5 |
| bw_kvco_low_mhz | 3 to 6 | 4.2795 | 4.2562 | 4.2796 |
| bw_kvco_high_mhz | 3 to 6 | 3.7506 | 3.7333 | 3.7507 |
| bw_duty45_mhz | 3 to 6 | 3.5830 | 3.6378 | 3.583 |
| bw_duty55_mhz | 3 to 6 | 4.2613 | 4.327 | 4.2614 |
| pm_worst_deg | at least 50 | 57.2663 | 57.397 | 57.266 |
| ldo_fm_noise_hz | at most 20 | 14.3037 | 14.488 | 14.307 |
| kvco_mhz_v | | 379.36 | 385.6 | 379.36 |
| cpu_s | | 389.3 | 341.0 | 331 |

At 32 steps the band table's frequencies fell by 4-5 MHz. That made band 10 read 128 instead of
129 counts in the cold start, which then took one more re-check window (1.36 us), more than a
tenth of the cold start's margin, so the oscillator runs stay at 40 steps. Started from the
written operating point, three points at tt gave 5917.208, 5597.665 and 6294.487 MHz against
5917.205, 5597.661 and 6294.482 MHz from source stepping. With both changes the loop and
cold-start rows kept their printed figures, and the jitter moved by 0.0026 ps, against a tenth of
its margin of 0.06 ps to the stretch goal.

