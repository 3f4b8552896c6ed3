# mimlock control logic

The logic brings mimlock from power-up to lock and keeps it there. It runs on three clocks
from the analog side: clk_ctl (the reference halved, 100 MHz) clocks the sequencer, the
lock detector and the registers; clk_wd (the VCO divided by 60, 100 MHz in lock) clocks the
watchdog and the band counter; cnt (the VCO divided by 120) is the counted signal. The top
level is `mimlock_logic`, one module a file:

| file | contents |
|---|---|
| mimlock_logic.sv | top level, output gating by ref_lost |
| mimlock_sequencer.sv | start-up sequencer and its state |
| mimlock_band_counter.sv | count window in clk_ctl, counter in clk_wd, request/acknowledge handshake |
| mimlock_watchdog.sv | reference watchdog (ref_lost) and clk_wd heartbeat |
| mimlock_lock_detect.sv | runs of reference cycles with and without near |
| mimlock_registers.sv | register port |
| mimlock_sync.sv | two-flop synchroniser |
| mimlock_reset_sync.sv | reset synchroniser, one a clock domain |

## Ports

| port | direction | meaning |
|---|---|---|
| rst_n | in | power-on reset, asynchronous, active low; hold it low until VDD is within its operating range, because the regulator's start-up assumes a settled supply |
| clk_ctl | in | reference divided by 2 |
| clk_wd | in | VCO divided by 60 |
| cnt | in | VCO divided by 120, sampled on clk_wd's falling edge |
| ldo_ok, amp_ok | in | LDO ready and VCO amplitude above threshold, synchronised to clk_ctl |
| near | in | PFD coincidence flag, registered by the PFD on the falling reference edge |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register writes, on clk_ctl |
| reg_rdata[7:0] | out | register read data, one clk_ctl cycle after reg_addr |
| band[3:0], tail[2:0] | out | capacitor bank and tail codes |
| en | out | bias and LDO enable |
| en_div | out | divider enable (div2cml tail and c2c), set once amp_ok has been seen |
| preset | out | holds vctrl at its preset level |
| en_fll, en_ss | out | helper pump and sampling pump enables, cleared directly by ref_lost |
| en_out | out | output gate enable, set only in LOCKED, cleared directly by ref_lost |
| locked, cal_fail | out | lock flag and calibration failure |

## Sequencer

After reset the sequencer enables the bias and the LDO and waits for ldo_ok plus 32 cycles.
The divider is enabled only once amp_ok has been seen, so a still tank gives no clk_wd edge
even with a divider that would toggle by itself. en_div stays high in HOLD, because the
watchdog runs on clk_wd, and falls in CAL_FAIL. Band search waits for two heartbeats from
clk_wd (CAL_FAIL after 256 cycles without them), then runs a successive approximation over
band[3:0] with vctrl preset and tail code 7. Each trial is a 128-cycle count window, in
which the band counter counts every edge of cnt, 128 at 6.000 GHz. A count at or below 128
keeps the trial bit. The trial nearest 128 is kept, and a tie goes to the later trial. If
the nearest trial is more than the band limit (4 counts by default) from 128, no band is in
range and the sequencer stops in CAL_FAIL.

Amplitude trim then steps the tail code down from 7, one code at a time, allowing 16 cycles
for the amplitude to settle at each code. It stops at the first code without amp_ok and
restores the code above. The core may have died at the lost code, so the sequencer waits
50 cycles (0.5 µs) before it checks amp_ok again, and it goes to CAL_FAIL if amp_ok is then
low or was low already at code 7. The trim therefore visits only the code under its pick.
`model/codes.py` holds the same rules (band search, trim and re-check) in Python, and every
bench chooses its codes with its `pick`. The band re-check follows:
one window at the trimmed tail moves the band by round(error × 46.9/60) codes, where the
error is the count's distance from 128, and a second window confirms the band when its
error is at most one count. Up to four windows are used.

FLL_ACQ releases preset and enables fllcp. After 128 consecutive reference cycles with near,
HANDOVER waits for a clk_ctl cycle whose two reference cycles both showed near, so no PFD
pulse is pending, clears en_fll, and enables sscp one cycle later. LOCK_WAIT needs 64
consecutive cycles with near and then one window that reads 128 ± 1. LOCKED sets en_out and
the lock flag and keeps counting windows. Four reference cycles in a row without near, or a
window outside 128 ± 1, clear en_out and the lock flag, and one cycle later the sequencer
disables sscp and re-checks the band at preset before FLL_ACQ. FLL_ACQ and LOCK_WAIT time
out after 500 cycles (5 µs). The first timeout restarts band search and the second gives
CAL_FAIL. The retry is given back once LOCKED has held one whole count window, so a later
disturbance gets a retry of its own. Leaving LOCKED clears the codes' completeness until the
re-check has confirmed the band again.

| state | code | outputs set | leaves when |
|---|---|---|---|
| RESET | 0 | none | run is set |
| LDO_WAIT | 1 | en, preset | ldo_ok has held for 32 cycles |
| BAND_SEARCH | 2 | en, preset, en_div once amp_ok is seen | four trials are done, or no heartbeat in 256 cycles (CAL_FAIL) |
| AMP_TRIM | 3 | en, en_div, preset | the first code without amp_ok, then 50 cycles at the code above |
| BAND_CHECK | 4 | en, en_div, preset | the band is confirmed |
| FLL_ACQ | 5 | en, en_div, en_fll | 128 cycles with near, or a timeout |
| HANDOVER | 6 | en, en_div, en_fll, then en_ss | a cycle pair with near |
| LOCK_WAIT | 7 | en, en_div, en_ss | 64 cycles with near and a window at 128 ± 1, or a timeout |
| LOCKED | 8 | en, en_div, en_ss, en_out, locked | near missing for 4 cycles or a window outside 128 ± 1 |
| CAL_FAIL | 9 | en, preset, cal_fail | restart or run cleared |
| HOLD | 10 | codes frozen, pumps and gate off | ref_lost clears |

HOLD is entered from any state from BAND_SEARCH to LOCKED when ref_lost is seen. When the
reference returns, the sequencer resumes at FLL_ACQ if the codes were complete, at BAND_CHECK
if the trim had ended but the band was not yet confirmed (a stop in the re-check after
LOCKED), and otherwise restarts band search with the band counter cleared. In RESET, LDO_WAIT,
CAL_FAIL and the part of BAND_SEARCH before amp_ok no clk_wd runs, so a reference stop raises
no flag there. The sequencer then simply waits, because clk_ctl has stopped, with no pump
enabled. Writing restart, or clearing
run, closes the output gate one cycle before the sequencer returns to RESET.

## Watchdog

The clk_ctl domain makes a toggle with a period of four clk_ctl cycles. The watchdog
synchronises it into clk_wd and raises ref_lost after three clk_wd cycles without a toggle
edge. That is at most six clk_wd periods after the last reference edge, 13.0 reference
periods at the lowest band-search frequency (5.55 GHz), with the last toggle edge resolved
late by its synchroniser. ref_lost gates
en_fll, en_ss and en_out directly, because clk_ctl has stopped, and sets the clk_ctl
domain's copy asynchronously, so the first clk_ctl edge after the reference returns
already sees it and no code is written.

## Registers

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0 | control | read/write | [0] run, [1] force codes, [2] restart (write 1, reads 0) | 0x01 |
| 1 | force_band | read/write | [3:0] band code used when force codes is set | 0x08 |
| 2 | force_tail | read/write | [2:0] tail code used when force codes is set | 0x04 |
| 3 | status | read | [3:0] state, [4] locked, [5] cal_fail, [6] ref_lost, [7] band search restarted | 0x00 |
| 4 | codes | read | [3:0] band, [6:4] tail, [7] codes complete | 0x00 |
| 5 | count | read | last window count | 0x00 |
| 6 | window | read/write | [1:0] lock tolerance in counts, [7:4] band limit in counts | 0x41 |

Other addresses read zero. With force codes set, the sequencer skips band search, trim and
the re-check and starts FLL_ACQ with the forced codes.

## Verification

`benches/logic.py` builds the testbench `benches/logic/logic_tb.sv` in Verilator with the
real-number model of `model/rn/`, runs each case below and the Icarus reset test
`benches/logic/reset_tb.sv`, and prints failures, ref_loss_periods, codes_moved,
pump_on_periods and x_outputs. The synchronisers resolve an input that changed within 40 ps
before the clock edge at random (`MIMLOCK_SYNC_MODEL`, bench only), seeded by
`+verilator+seed+1`. Every case also fails if en_out is ever high outside LOCKED, or if the
sequencer leaves LOCKED in the same instant as en_out falls or before it. A lock is
accepted when the codes put vctrl inside 0.3 to 0.7 V, vctrl is there 1 µs after the lock
flag, and the VCO then runs at 30 reference cycles within 100 ppm.

Every case runs on the typical fits in `tests/cases/logic/tt.params` unless it says otherwise
below. That file is written by `benches/model.py --write-params` from the model bench's fits
at tt, and its first line names the run. A case that sets its own band table, amplitude table
or divider rate sets it over the fitted values. Every cold start also checks that the trim
kept the code that the sequencer's rule gives on the amplitude table and tried nothing below
the code under it. For cold_start, cold_start_slow and cold_start_fast the bench also checks
that the locked band and tail equal `model/codes.py` `pick` on the same parameter file.

| case | model parameters | passes when |
|---|---|---|
| cold_start | typical fits | lock within 20 µs of the supply ramp |
| cold_start_slow, cold_start_fast | the fits at slow and fast (`slow.params`, `fast.params`) | the same at each corner's band and amplitude tables |
| cold_start_low_gain, cold_start_high_gain | `low_gain.params`, `high_gain.params`, spreads chosen about the typical set | the same at the low-gain and high-gain extremes |
| dead_tail | code 4 does not run, 150 ns restart | trim keeps code 5, tries nothing below 4, then locks |
| ref_stop_search | band 8 at 5.55 GHz, the lowest trial | reference stopped 2 µs in the first trial window: flag within 16 periods, no code change, no pump on after the flag, lock within 20 µs of the return |
| ref_stop_aligned | as ref_stop_search | six 0.3 µs stops, each just after a toggle edge with the next clk_wd edge 20 ps later: the same checks |
| ref_stop_trim, ref_stop_check, ref_stop_fll, ref_stop_handover, ref_stop_lock_wait, ref_stop_locked | typical | a 2 µs stop in AMP_TRIM, BAND_CHECK, FLL_ACQ, HANDOVER (at its first edge), LOCK_WAIT and LOCKED: the same checks |
| ref_stop_hold | typical | a second 2 µs stop at the first clk_ctl edge in HOLD after a stop in LOCKED: the same checks |
| ref_stop_recheck_2, ref_stop_recheck_4, ref_stop_recheck_4_late | every band moved up two or four codes in LOCKED | a 2 µs stop 0.3 µs (1.6 µs for the late case) into the re-check: the same checks, and HOLD resumes at BAND_CHECK |
| ref_stop_fll_high, ref_stop_handover_high, ref_stop_lock_wait_high, ref_stop_locked_high | typical | the reference stopped high after a rising edge, for 2 µs, in FLL_ACQ, HANDOVER, LOCK_WAIT and LOCKED: the same checks |
| ref_stop_reset, ref_stop_ldo_wait, ref_stop_cal_fail | typical; every band above 6.3 GHz for CAL_FAIL | a 2 µs stop where no clk_wd runs: no code change and no pump on during the stop; lock within 20 µs of the return, or CAL_FAIL kept with every output parked |
| two_disturbances | oscillator stopped 12 µs in LOCKED, twice | each relocks through the retried band search, and retried is clear 3 µs after each lock |
| silent_vco | VCO never starts | CAL_FAIL within 3 µs of band search, en_div never high, no loop state entered |
| silent_in_search | VCO stops 0.5 µs into band search | every window reads zero and CAL_FAIL follows |
| silent_vco_free, silent_in_search_free | as above, divider free-running at 0.91 GHz on a still tank | the same, except that the windows read the free-running count |
| no_lock | K_VCO 50 MHz/V, nearest band 20 MHz off | two acquisition timeouts, then CAL_FAIL, never locked |
| late_vco | VCO starts 0.5 µs after ldo_ok | lock within 20 µs |
| band_tie | bands 5, 6, 7 at 5.907, 5.966, 6.026 GHz | band search chooses band 6 or 7, then locks |
| out_of_range | every band above 6.3 GHz | CAL_FAIL, no pump, gate or divider enabled |
| band_step_locked | every band moved up by two codes 2 µs into LOCKED | LOCKED left within 5 µs, relock within 20 µs |
| tail_shift | nearest band 62 MHz off, trim moves the VCO 140 MHz further | the re-check moves the band, then lock |
| skew_sweep | clk_wd delayed through clk_ctl's edge, -0.3 to +0.3 ns | LOCKED holds throughout |
| registers | typical | reset values, writes and read-back, status, codes and count in lock, forced codes, run cleared |

In every stop case a pump counts as on while its enable is high or its own current in the model
differs from its leakage, so a pump whose enable does not reach its switches fails
pump_on_periods. Every other stop case stops the reference low, after a whole period.

Every case also fails if en_div rises before amp_ok has ever risen, or if the handover
disables the helper pump while a PFD pulse is high. fllcp passes its enable through a latch
that is open while the reference is low, or once the reference has stayed high for longer
than any high phase (7.8 ns at tt in the fllcp_stop bench), and the model's fllcp does the
same. Without the latch the cold start cases fail the handover check, and without its timer the
high stops in FLL_ACQ and HANDOVER fail pump_on_periods.

Run it by hand with

    build/venv/bin/python benches/logic.py

which works in `build/logic`. `model/cold_start.py` runs the cold_start case with a given
parameter set for the model bench. `verilator --lint-only -Wall rtl/*.sv --top-module
mimlock_logic` is clean, and `yosys -p "read_slang rtl/*.sv --top mimlock_logic; synth"`
maps it with no latch.

In a run of the logic bench by hand on 22 Dec 2026 (`build/venv/bin/python benches/logic.py`,
on the committed parameter files) every case passed, with 13.00 reference periods from the last
reference edge to the flag (ref_stop_aligned), no code change, no pump on after the flag and no
unknown output after reset, in 162.6 CPU seconds. The trim kept tail 0 on the tt, slow and fast
fits, whose threshold lies below every code's amplitude. The same run on the model's fllcp
without its timer failed ref_stop_fll_high and ref_stop_handover_high, with pump_on_periods at
392.

To write a parameter file from a model bench run, give the run's saved fits:

    MIMLOCK_CORNER=tt build/venv/bin/python benches/model.py --fits build/signoff/mimlock.sim.model/spec/model/tt/params.json --write-params tests/cases/logic/tt.params --run "signoff sim ... model --corner tt"

or add `--write-params FILE` to a whole model bench run.
