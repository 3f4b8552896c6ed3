# CI's CPU and wall time

CI runs `signoff run` with eight benches at once. Its whole CPU is taken as the sum of the
command benches' `cpu_s` over the corners, with the deck benches' ngspice elapsed time beside
it, because a deck cannot read its own CPU time (ngspice's analysis time is wall time too).
The aim is 3 CPU hours and 45 minutes of wall time on 8 cores.

| run | command benches' cpu_s | deck benches' elapsed | wall |
|---|---|---|---|
| clean-clone CI run of commit 76d82d6 | 236 min | 29 min | 60 min |
| clean-clone CI run of commit 84d67cd | 219 min | 53 min | 56 min |

## Attempt 1 (commit 76d82d6)

The loop bench started the whole deck from a cheaper run of the oscillator, LDO and bias, with
no settling pre-roll, and ran its two stepped runs side by side at 100 steps a cycle. The loop
bench took 122 CPU minutes over the three corners and the settling bench 49.

## Attempt 2 (commit 84d67cd)

Each bench's step was checked against a finer one (see `doc/convergence.md`) and coarsened:
the loop's stepped and probe runs to 50 steps a cycle, the settling bench to 25, the sampler
and pump sweep and the sspd deck from 1.5 ps to 50 steps a cycle. The loop's whole-deck
operating points took gmin stepping before source stepping. Runs that were independent were
put side by side: the four held-charge runs, the two halves of the pump sweep, three model fits
at a time.

By hand these cut the loop bench at tt from 2405 to 1592 CPU seconds, the settling bench at tt
from 1402 to 999 and the pump sweep from 467 to 301. In CI the loop bench took 2047 CPU seconds
at tt, and the sum fell only from 236 to 219 minutes.

The same runs take quite different CPU times on this machine. The vco bench, whose runs did not
change, took 372 CPU seconds at tt in the first CI run above, 542 in the second, and 466 alone on
an idle machine afterwards (hand run, 2026-12-21 12:05 UTC), with the same figures printed each
time. So one bench's CPU time moved by up to a fifth from run to run, and the figures above do not show how
much of the loop bench's rise from 1592 to 2047 came from its load in CI. The load average stood
at 11 to 12 on 8 cores half way through the second run, because every bench's own workers add
ngspice processes to signoff's eight.

The wall time fell from 60 to 56 minutes. The last 12 of them were a planted divider fault's
twelve runs, two at a time, after every other fault had ended; that fault is not in CI now
(see `doc/failures/div30-extra-count-in-loop.md`). The divider deck also runs 10 ns longer now,
because the re-timed div23 chain gives its first output edge later, and its twelve runs took
40 minutes of elapsed time against 14.

## Next

Measure the spread of the sum over more than one whole run before changing the benches for it.
Try fewer workers in the benches that are not on the critical path (vco, model, pdcp_linear),
so that the number of ngspice processes stays near the number of cores. Shorten the divider
deck's start-up to what its slowest corner needs.

## Model bench at the picked codes

The model bench now runs its oscillator fits at the codes that model/codes.py `pick` chooses:
the band table at tail 7, then the trim table at the searched band (seven codes), then any band
the re-check asks for, then the tuning, pump, start-up, regulator and filter runs at the pick.
The fits take their worker count from `MODEL_WORKERS`, else from the machine's cores (at most
four). Run with one worker by `signoff sim` on the logic branch (21 Dec 2026), the whole bench
took 535 CPU seconds at tt, 531 and then 649 at slow in two runs, and 604 at fast, against
about 14 CPU minutes a corner in the CI run of commit 84d67cd and the plan's 6. The parts, from
the run folders' times at one worker: band table 108 s (tt) and 130 s (slow), trim table 48 s
and 59 s, pump 45 s and 60 s, tuning and pushing 35 s and 49 s, start from a small kick 26 s
at slow (with the 40 ns run of the first tt run 42 s; fast needs a second run at 40 steps a
cycle, about 38 s more), the other block fits under 30 s each, and the noise budget about
180 s. No fit is computed twice. The bench stays above the plan's 6 CPU minutes;
the next cut would be fewer steps a cycle in the band table, from a recorded check against 40.

## Attempt 3 (2026-12-21, not run as a whole)

The loop and settling benches no longer load each other, choose their codes by the sequencer's
rules from short oscillator runs, and take their worker counts from the machine's cores. The
settling bench's deck lost c2c, which cmlbuf C now feeds. Estimated from single bench runs on a
loaded machine: loop 27 CPU minutes at tt (1631.7 s on the first loop's blocks, 2108.4 s on the
AC-coupled core), settling 21 (1252.0 s), and with the other benches' own figures about 95 CPU
minutes a corner and 51 for the faults, so about 5.7 CPU hours in all. The code choice costs
about 4 minutes a corner in each of the two benches, because on these blocks the trim visits every
tail code down to 0. No whole `signoff run` was made, so these are estimates, not CI figures.

## Attempt 4 (clean-clone CI run of commit e20d12e)

The whole `.ci/run` was made once on a clean clone with a copy of shared beside it, on 8 cores
that the run loaded to 10-16. The command benches' cpu_s summed 247 CPU minutes: loop 89 (1763,
1773 and 1800 s at tt, slow and fast), settle 58, vco 25, vco_start 27, model 23 (the slow run
stopped after 179 s on an operating point, so a full one adds about 8), pdcp_linear 11.5, div15 6,
ldo 3 (fast stopped early) and logic 1.3. The deck benches took 54 minutes of ngspice elapsed
time, 42 of them the twelve divider runs of 190-226 s each. The faults rerun the model, pump,
regulator, converter and logic benches, about 55 CPU minutes more by the figures above. The whole
is about 6.1 CPU hours against 3.3. The loop and settling benches are two thirds of the benches'
CPU, and the loop's stepped runs did not lock in this run, so its figures are of runs that stop
at the slip.

The run was repeated on commit c033127, after the model bench's operating point at slow and the
regulator bench's start measure were mended and the regulator's timer fault was taken out of CI.
The command benches' cpu_s summed 274 CPU minutes (loop 98, settle 64, model 38 with its slow run
whole, vco_start 26, vco 26, pdcp_linear 11, div15 6, ldo 5, logic 2), the decks 54 minutes of
ngspice elapsed time, and the whole with the faults about 6.4 CPU hours.

## Attempt 5 (single benches by `signoff sim`, not a whole run)

Each bench was run alone by `signoff sim` with two workers on the machine, which other runs
shared.

- **Oscillator bench.** Code, bank and supply points are read from 1.2 ns runs. The gain and reach
  points keep 2.2 ns runs. The vbn step runs are dropped, the detector threshold runs at 6 steps a
  cycle, and each run's codes are set by altering its sources: 271.8 to 153.1 CPU seconds at tt.
- **Start-up bench.** The same changes. Its start runs end at 10 ns, and only a start that ngspice
  cut short is run again: 287.4 to 196.2 s at tt.
- **Pump sweep.** One part at 25 steps a cycle, with shorter quadrature and leakage runs: 129.6 to
  61.5 s at tt.
- **Divider deck.** 15 steps of its clock, and its window opens on the first output edge after
  13 ns: about 110 to 50 s a run.
- **Faults.** The pump's slip aims at a new DC deck of the pump of about 1 s a corner.
- **Settling bench.** 690.5 CPU seconds at tt (commit efa6516) to 393.7 at tt, 380.4 at slow and
  421.5 and 415.4 in two runs at fast. It runs 12 steps a VCO cycle instead of 25 and held-charge
  runs of four cycles instead of five, with the divider's delay at 25 steps and an open run of two
  cycles. The first oscillator run is not repeated when the regulator needs no preload. The code
  choice's runs start from the first run's own operating point, where at slow and fast they had
  fallen back to gmin stepping.
- **Model bench.** 389.3 to 331.0 CPU seconds at tt (317.8 at slow, 327.6 at fast). Its
  oscillator sessions start from a written operating point instead of source stepping at every
  point, and the noise budget's kicked runs take 30 steps a cycle instead of 36.

The checks are in doc/convergence.md. Ten steps in the settling run, fewer settling cycles, three
held-charge runs, shorter code-choice runs and 32 steps in the model's oscillator runs each moved a
printed figure by more than a tenth of its margin, so they were not taken. The same deck's CPU time
moved by up to a quarter between runs on this machine.

The loop bench took 1066.0, 1100.6 and 1133.4 CPU seconds at tt, slow and fast in hand runs of
commit 8cc13a3 (tt) and 16090d1 (slow and fast). With the loop locking, its stepped runs now run their
whole ten cycles.

CI now runs each bench's simulations one at a time (MIMLOCK_WORKERS, MODEL_WORKERS and
VCO_WORKERS set to 1), because signoff already runs a bench on every core.

## Attempt 6 (clean-clone CI run of commit 55f0c2f)

The whole `.ci/run` ran on a clean clone with a copy of shared beside it, with the work of
attempt 5 and each bench's simulations one at a time. The load stayed near 8 on 8 cores. The run
took 39 minutes of wall time, 21 of them for the rows and 17 for the five planted faults. `time`
gave 166 CPU minutes of user time and 1.3 of system time for the whole run.

| part | CPU minutes |
|---|---|
| loop (1105, 1102 and 1103 s at tt, slow and fast) | 55.2 |
| settle | 21.2 |
| model | 19.8 |
| filter fault (the model bench at three corners) | 17.3 |
| vco_start | 9.5 |
| vco | 8.0 |
| div15 | 4.0 |
| pdcp_linear | 3.3 |
| regulator bench and its timer fault | 6.1 |
| logic bench and its fault | 2.2 |
| deck benches' ngspice time (divider 10.1, pfd_near 2.6, sspd 2.2, c2c and its fault 2.5, divider_still 1.2) | 18.6 |
| whole | 165.3, or 2.76 CPU-hours |

The whole is under the 3.3 CPU-hour limit. With the loop locking, its stepped runs now run their
whole ten cycles, and the loop bench is a third of the whole.

## Spur bench

The spur bench runs once at each corner and once for each of the five mismatch samples, eight runs
in all, so CI's limit leaves it about 2.5 CPU minutes a run. A run takes about 8.5 CPU minutes.

| part of a run at tt (`signoff sim`, commit ba24230) | CPU seconds |
|---|---|
| code choice, 12 oscillator runs of 3 ns and their operating point | 85 |
| the loop bench's start: operating point, five 2 ns starts, 30 ns oscillator run | 160 |
| pump-off run of 20 ns that sets the reference's period | 55 |
| two pumped runs of 29 ns | 160 |
| whole (cpu_s) | 488.5 |

At slow the run took 511.5 CPU seconds. Eight such runs add about 67 CPU minutes to CI, which
takes the whole from 2.76 to about 3.9 CPU-hours, over the 3.3-hour limit.

These were tried:

1. One pumped run at the hold capacitors' crossing (commits ea67843 and b651470): 323 CPU seconds
   at slow and 434 at fast. That run sits 6 to 9 ps from the phase at which the pump's net
   charge per period is zero, where the loop settles, and its net charge was +2.5 to +4.8 fC a
   period, and the held difference at the pump's inputs was +150 to +210 mV. At tt it read the
   spur at -58.4 dBc against -65.2 dBc at the zero, so the bench now runs a second pumped run
   and takes the spur at the zero.
2. 32 steps a VCO cycle in the pump-off and pumped runs. On the decks of one tt run this saved 31
   of 150 CPU seconds and moved the spur by 0.3 dB, but 25 steps stopped with a time step too
   small after the kick, so 32 steps would leave little margin at other corners. Not taken.
3. The start's oscillator run cut from 30 to 15 ns (hand run at tt with one pumped run, on the
   working tree of commit ea67843). It saved about 41 CPU seconds, but the oscillator then ran
   16 MHz faster than after 30 ns, so vctrl sat at 0.535 V in the pumped run against 0.573 V. Not
   taken.
4. The pumped runs cut from seven to five reference periods, read over the last three: the spur
   moved by 0.1 dB. Taken.

The code choice and the start alone take about 245 CPU seconds, more than the budget of a run. The
limit can be met only if the spur bench gets a cheaper start than the loop bench's, or if fewer of
its runs go into CI.
5. The pumped runs cut again, to three reference periods read over the last two (commit
   edc835b, on the drawn sampler and pump): 479 CPU seconds at tt, where 488.5 were
   spent before with five periods on the schematic. The drawn blocks' extraction costs about what
   the shorter runs save. The five mismatch samples took 545 to 781 CPU seconds each (`signoff
   sim` at tt, 2026-12-22 03:47-04:20 UTC). Taken.
6. The filter's planted fault aimed at the model's jitter, judged at tt alone, instead of its
   phase margin at every corner: the fault runs the model bench once, about 6 CPU minutes in
   place of about 17. Taken.
