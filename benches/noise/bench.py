#!/usr/bin/env python3
"""Noise budget bench"""

import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import decks  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402

# The plan's loop at typical (4.6 MHz and 56 degrees in model/loop.py), used where no fitted
# parameters are given in MIMLOCK_PARAMS or a params.json in the run folder.
PLAN = {"kvco_hz_v": 420e6, "kpd_v_rad": 0.5, "gm_s": 9.5e-6, "r_ohm": 5e3, "c1_f": 32e-12, "c2_f": 2e-12,
        "f_ref_hz": 200e6, "f_vco_hz": 6e9, "duty": 0.5, "tuning_pole_hz": 58e6}
SEARCH_STOP = 3.5e-9


def lock_code(folder, vdd):
    """Band code nearest 6 GHz with vctrl at the preset level, by successive approximation as the logic does."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        name = f"band{trial}"
        spice.run(folder, name, noise.isf_deck(name, trial, vdd, decks.F_VCO, stop=SEARCH_STOP))
        time, wave = noise.read_run(folder / f"{name}.dat")
        edges = noise.rising_edges(time, wave)
        f = measure.frequency(edges[edges > SEARCH_STOP - 1e-9])
        print(f"noise: band {trial:2d} runs at {f / 1e9:.4f} GHz", flush=True)
        if f <= decks.F_VCO:
            code = trial
    return code


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "noise" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = decks.corner_vdd()
    saved = pathlib.Path(os.environ.get("MIMLOCK_PARAMS", folder / "params.json"))
    if saved.exists():
        params = json.loads(saved.read_text())
        print(f"noise: loop parameters from {saved}", flush=True)
    else:
        params = dict(PLAN)
        print(f"noise: no {saved}, so the plan's loop parameters are used", flush=True)
    if "lock_code" not in params and "lock_band" not in params:
        params["lock_code"] = lock_code(folder / "search", vdd)
    result = noise.budget(params, folder)
    for name in noise.SOURCES:
        print(f"jitter_{name}_ps = {result[name]:.4f}")
    print(f"jitter_ps = {result['total']:.4f}")
    print(f"ldo_noise_nv_rthz = {result['ldo_noise_v_rthz'] * 1e9:.2f}")
    print(f"pushing_mhz_v = {result['pushing_hz_v'] / 1e6:.1f}")
    print(f"ldo_fm_noise_hz = {abs(result['pushing_hz_v']) * result['ldo_noise_v_rthz']:.2f}")
    print(f"vvar_noise_nv_rthz = {result['vvar_noise_v_rthz'] * 1e9:.2f}")
    print(f"vvar_fm_noise_hz = {abs(params['kvco_hz_v']) * result['vvar_noise_v_rthz']:.2f}")
    print(f"vbn_noise_nv_rthz = {result['vbn_noise_v_rthz'] * 1e9:.2f}")
    print(f"vbn_gain_mhz_v = {result['vbn_gain_hz_v'] / 1e6:.1f}")
    print(f"vbn_fm_noise_hz = {abs(result['vbn_gain_hz_v']) * result['vbn_noise_v_rthz']:.2f}")
    print(f"pgate_noise_nv_rthz = {result['pgate_noise_v_rthz'] * 1e9:.2f}")
    print(f"pgate_gain_mhz_v = {result['pgate_gain_hz_v'] / 1e6:.1f}")
    print(f"pgate_fm_noise_hz = {abs(result['pgate_gain_hz_v']) * result['pgate_noise_v_rthz']:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (noise.NoiseError, measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"noise: {error}")
