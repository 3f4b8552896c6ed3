#!/usr/bin/env python3
"""Loop model bench"""

import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
# The model's loop.py must come before the loop bench, which shares its name.
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import decks  # noqa: E402
import fits  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

STEP_CYCLES = 10


def cold_start_inputs(params):
    """The fitted values under the cold-start model's own keys and units; the band table is at the search tail."""
    shift = params["tail_shift_hz"]
    live = [code for code, value in enumerate(shift) if value is not None]
    if len(live) < 2:
        raise KeyError("tail_shift_hz: fewer than two tail codes run")
    top = len(shift) - 1
    mean_current = (abs(params["fll_up_a"]) + abs(params["fll_dn_a"])) / 2
    found = {
        "band_hz": list(params["band_hz"]),
        "kvco_hz_per_v": params["kvco_hz_v"],
        "vctrl_preset_v": params["preset_v"],
        "tail_hz": float(np.polyfit(live, [shift[code] for code in live], 1)[0]),
        "pushing_hz_per_v": params["pushing_hz_v"],
        "amp_ok_v": 2 * params["peakdet_threshold_v"],
        "vco_start_s": params["vco_start_ns"] * 1e-9,
        "ldo_ready_s": params["ldo_ok_us"] * 1e-6,
        "vddvco_v": params["vddvco_v"],
        "near_window_s": params["near_window_ns"] * 1e-9,
        "pfd_reset_s": params["pfd_reset_ns"] * 1e-9,
        "fllcp_a": mean_current,
        "fllcp_mismatch": (abs(params["fll_up_a"]) - abs(params["fll_dn_a"])) / mean_current,
        "kpd_v_per_rad": params["kpd_v_rad"],
        "gm_s": params["gm_s"],
        "sscp_linear_v": params["pump_linear_v"],
        "sscp_leak_a": params["pump_leak_a"],
        "r_ohm": params["r_ohm"],
        "c1_f": params["c1_f"],
        "c2_f": params["c2_f"],
        "ref_hz": params["f_ref_hz"],
        "ref_duty": 0.5,
    }
    # peak to peak for the model; a code that does not run gives no amplitude at all, and the line its shift
    for code in range(top + 1):
        found[f"amp_tail{code}_v"] = 2 * params["tail_amplitude_v"][code] if shift[code] is not None else 0.0
        found[f"tail{code}_offset_hz"] = shift[code] if shift[code] is not None else found["tail_hz"] * (code - top)
    return found


def write_params(inputs, path, source):
    """The cold-start inputs as a logic-bench parameter file, its first line naming the run that made it."""
    lines = [f"# {source}"]
    for key, value in inputs.items():
        if key == "band_hz":
            lines += [f"band{code}_hz = {hertz:.6e}" for code, hertz in enumerate(value)]
        else:
            lines.append(f"{key} = {float(value):.6e}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def loop_figures(params):
    """Crossover, margin and closed-loop bandwidth at the fit, over the K_VCO and duty ends, and the step response."""
    found = loop.summary(params)
    cases = loop.spread(params, params["kvco_low_hz_v"], params["kvco_high_hz_v"], params["duty_low"], params["duty_high"])
    response = loop.step_response(params, STEP_CYCLES)
    linear = loop.step_response(loop.linear_pump(params), STEP_CYCLES)
    for (kvco, duty), (bw, margin) in cases.items():
        print(f"model: {kvco:9s} {duty:9s} crossover {bw:.3f} MHz, margin {margin:.1f} deg", flush=True)
    print("model: phase step response d(n)/d(0), measured curves and linear: "
          + " ".join(f"{a:.3f}/{b:.3f}" for a, b in zip(response, linear)), flush=True)
    bws = [bw for bw, _ in cases.values()]
    found.update({
        "bw_kvco_low_mhz": cases[("kvco_low", "duty_nom")][0],
        "bw_kvco_high_mhz": cases[("kvco_high", "duty_nom")][0],
        "bw_duty45_mhz": cases[("kvco_nom", "duty_low")][0],
        "bw_duty55_mhz": cases[("kvco_nom", "duty_high")][0],
        "bw_worst_low_mhz": min(bws),
        "bw_worst_high_mhz": max(bws),
        "pm_worst_deg": min(margin for _, margin in cases.values()),
        "step_correction": 1 - response[-1],
        "step_linear_gap_pct": 100 * max(abs(a - b) for a, b in zip(response, linear)),
    })
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / os.environ.get("MIMLOCK_CORNER", "tt")))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = decks.corner_vdd()
    start = time.time()

    # block fits at this corner
    # Take saved fits when asked, to write a parameter file again without the simulations
    if "--fits" in sys.argv:
        saved = pathlib.Path(sys.argv[sys.argv.index("--fits") + 1])
        print(f"model: fits read from {saved}", flush=True)
        params = fits.load(saved)
    else:
        print(f"model: block fits at VDD {vdd} V", flush=True)
        params = fits.fit(folder / "fits", vdd, log=lambda line: print(line, flush=True))
        fits.save(params, folder / "params.json")
    print(f"model: fits done in {time.time() - start:.0f} s, K_VCO {params['kvco_hz_v'] / 1e6:.0f} MHz/V, "
          f"K_PD {params['kpd_v_rad']:.3f} V/rad, Gm {params['gm_s'] * 1e6:.2f} uS, duty {params['duty']:.3f}, "
          f"R {params['r_ohm'] / 1e3:.2f} kohm, C1 {params['c1_f'] * 1e12:.1f} pF, C2 {params['c2_f'] * 1e12:.2f} pF "
          f"(varactors {params['c_var_f'] * 1e12:.2f}), tuning pole {params['tuning_pole_hz'] / 1e6:.1f} MHz", flush=True)
    chosen = params["codes"]
    print(f"model: codes from the sequencer's rules on this corner's fits: band {chosen['band']}, tail {chosen['tail']} "
          f"(search {chosen['search_trials']}, trim visited {chosen['trim_visits']}, re-check {chosen['checks']})", flush=True)
    print(f"model: VCO start {params['vco_start_ns']:.2f} ns, PFD reset {params['pfd_reset_ns'] * 1e3:.0f} ps, "
          f"disabled pump {params['pump_leak_a'] * 1e12:.1f} pA", flush=True)

    # Write the logic bench's parameters from these fits when asked; with saved fits, stop there
    if "--write-params" in sys.argv:
        target = pathlib.Path(sys.argv[sys.argv.index("--write-params") + 1])
        # --run names the run whose fits these are, for the file's first line
        source = sys.argv[sys.argv.index("--run") + 1] if "--run" in sys.argv else "this run"
        write_params(cold_start_inputs(params), target,
                     f"Written by benches/model.py --write-params from the fits of {source} "
                     f"(VDD {params['vdd_v']} V), {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}")
        print(f"model: logic-bench parameters written to {target}", flush=True)
        if "--fits" in sys.argv:
            return

    # loop dynamics
    figures = loop_figures(params)
    missing = []

    # noise budget
    try:
        import noise
        budget = noise.budget(params, folder / "noise", open_loop=loop.open_loop, corner_vdd=vdd)
        figures["jitter_ps"] = budget["total"]
        figures["ldo_noise_nv_rthz"] = budget["ldo_noise_v_rthz"] * 1e9
        figures["ldo_fm_noise_hz"] = abs(params["pushing_hz_v"]) * budget["ldo_noise_v_rthz"]
    except Exception as error:  # noqa: BLE001 -- any failure of the budget leaves its figures out and fails the bench
        missing.append(f"noise budget: {type(error).__name__}: {error}")

    # cold start on the logic and the real-number blocks
    try:
        import cold_start
        figures["cold_start_us"] = cold_start.cold_start_us(cold_start_inputs(params), folder / "cold_start")
    except Exception as error:  # noqa: BLE001 -- as above
        # A cold start that ran and did not lock is a result: its row gets no figure, the loop's figures stand.
        if str(error).startswith("cold start failed"):
            print(f"model: no cold start figure: {error}", flush=True)
        else:
            missing.append(f"cold start: {type(error).__name__}: {error}")

    figures.update({
        "kvco_mhz_v": params["kvco_hz_v"] / 1e6,
        "kpd_v_rad": params["kpd_v_rad"],
        "gm_us": params["gm_s"] * 1e6,
        "pump_duty": params["duty"],
        "tuning_pole_mhz": params["tuning_pole_hz"] / 1e6,
        "c2_pf": params["c2_f"] * 1e12,
        "pushing_mhz_v": params["pushing_hz_v"] / 1e6,
        "ldo_ok_us": params["ldo_ok_us"],
        "ldo_settle_us": params["ldo_settle_us"],
        "near_window_ns": params["near_window_ns"],
    })
    figures.update({"lock_band": params["codes"]["band"], "lock_tail": params["codes"]["tail"]})
    for name in ("lock_band", "lock_tail", "bw_mhz", "pm_deg", "closed_3db_mhz", "jitter_ps", "cold_start_us", "bw_kvco_low_mhz", "bw_kvco_high_mhz",
                 "bw_duty45_mhz", "bw_duty55_mhz", "bw_worst_low_mhz", "bw_worst_high_mhz", "pm_worst_deg",
                 "ldo_fm_noise_hz", "ldo_noise_nv_rthz", "step_correction", "step_linear_gap_pct", "kvco_mhz_v",
                 "kpd_v_rad", "gm_us", "pump_duty", "tuning_pole_mhz", "c2_pf", "pushing_mhz_v", "ldo_ok_us",
                 "ldo_settle_us", "near_window_ns"):
        if name in figures:
            print(f"{name} = {float(figures[name]):.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if missing:
        sys.exit("model: " + "; ".join(missing))


if __name__ == "__main__":
    try:
        main()
    except (fits.FitError, loop.LoopError, measure.MeasureError, spice.SpiceError) as error:
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(f"model: {error}")
