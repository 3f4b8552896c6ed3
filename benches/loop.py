#!/usr/bin/env python3
"""Closed loop on transistors, ten reference cycles from lock"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

T_REF = 1 / decks.F_REF
T_VCO = 1 / decks.F_VCO
FIRST_EDGE = 0.5e-9
ENABLED_EDGE = 3
CYCLES = 10
TARGET_PS = 10.0
TAIL_CODE = 4
PROBES = ["tankp", "tankn", "bufp", "bufn", "hp", "hn", "xsspd.holdp", "xsspd.holdn", "smp", "div_pfd", "vctrl", "vddvco"]


def band_search(folder, vdd):
    """Successive approximation over the band code at vctrl 0.5 V, as the logic does, then the gain there."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        spice.run(folder, f"band{trial}", vco.deck([(trial, 0.5, vco.SUPPLY)], vdd))
        f = vco.frequency(folder / "point0.dat")[0]
        print(f"loop: band {trial:2d} at 0.5 V runs at {f / 1e9:.4f} GHz", flush=True)
        if f <= decks.F_VCO:
            code = trial
    candidates = [code, min(code + 1, 15)]
    spice.run(folder, "bandpick", vco.deck([(c, v, vco.SUPPLY) for c in candidates for v in (0.4, 0.6)], vdd))
    fits = [[vco.frequency(folder / f"point{2 * index + k}.dat")[0] for k in (0, 1)] for index in range(2)]
    best = min(range(2), key=lambda index: abs(np.interp(decks.F_VCO, fits[index], (0.4, 0.6)) - 0.5))
    low, high = fits[best]
    gain = (high - low) / 0.2
    tune = 0.4 + (decks.F_VCO - low) / gain
    return candidates[best], tune, gain


def top_deck(vdd, code, tune, shift, enable_at, stop, name):
    text = decks.preamble("mimlock loop on transistors")
    text += f"""
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vref_in ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE - 40e-12 + shift:.6e} 80p 80p {T_REF / 2 - 80e-12:.6e} {T_REF:.6e})
rref_in ref_src ref_in 100
{decks.bits("band", code, 4, vdd)}
{decks.bits("tail", TAIL_CODE, 3, vdd)}
ven en 0 {vdd}
ven_div en_div 0 pwl(0 0 20p 0 70p {vdd})
vpreset preset 0 0
ven_fll en_fll 0 0
ven_ss en_ss 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 50e-12:.6e} {vdd})
ven_out en_out 0 {vdd}
xtop vdd 0 ref_in clk_out_p clk_out_n band0 band1 band2 band3 tail0 tail1 tail2
+ en en_div preset en_fll en_ss en_out ldo_ok amp_ok near clk_ctl clk_wd cnt mimlock
cload_p clk_out_p 0 100f
cload_n clk_out_n 0 100f
.ic v(xtop.vctrl)={tune:.6f} v(xtop.tankp)=0.6 v(xtop.tankn)=0.3
.save {" ".join(f"v(xtop.{name})" for name in PROBES)} i(vdd)
.control
tran {decks.steps(200):.4e} {stop:.6e} 0 {decks.steps(200):.4e}
wrdata {name}.dat {" ".join(f"v(xtop.{name})" for name in PROBES)} i(vdd)
.endc
.end
"""
    return text


def waves(folder, name):
    time, wave = measure.read_wrdata(folder / f"{name}.dat", PROBES + ["supply"])
    wave["tank"] = wave["tankp"] - wave["tankn"]
    wave["buffer"] = wave["bufp"] - wave["bufn"]
    wave["held"] = wave["hp"] - wave["hn"]
    wave["hold"] = wave["xsspd.holdp"] - wave["xsspd.holdn"]
    return time, wave


def sampling_edges(time, wave, vdd):
    return measure.crossings(time, wave["smp"], vdd / 2, +1)


def crossing_error(time, wave, edge):
    """Sampling instant less the falling zero crossing of the hold capacitors, carried forward by whole VCO periods.

    The hold nodes lag the buffer by their track bandwidth, so their own crossing, taken while they still track,
    is where the sampler sees zero.
    """
    falling = measure.crossings(time, wave["hold"], 0.0, -1)
    tracked = falling[(falling > edge - T_REF / 2 + 0.2e-9) & (falling < edge - 0.05e-9)]
    if not len(tracked):
        raise measure.MeasureError("the hold capacitors did not track the buffer before the sampling edge")
    return (edge - tracked[-1] + T_VCO / 2) % T_VCO - T_VCO / 2


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", decks.ROOT / "build" / "loop"))
    vdd = decks.corner_vdd()
    enabled = FIRST_EDGE + ENABLED_EDGE * T_REF
    enable_at = enabled - T_REF / 2

    # band and vctrl at lock
    code, tune, gain = band_search(folder, vdd)
    print(f"loop: band {code}, vctrl {tune:.4f} V, K_VCO {gain / 1e6:.0f} MHz/V", flush=True)

    # free-running whole deck to trim vctrl and the reference phase
    pre_stop = enabled + 0.5e-9
    spice.run(folder, "free", top_deck(vdd, code, tune, 0.0, pre_stop + 1e-9, pre_stop, "free"))
    time, wave = waves(folder, "free")
    falling = measure.crossings(time, wave["tank"], 0.0, -1)
    f_free = measure.frequency(falling[falling > enabled - 6e-9])
    edge = sampling_edges(time, wave, vdd)[ENABLED_EDGE]
    error = crossing_error(time, wave, edge)
    tune_lock = tune + (decks.F_VCO - f_free) / gain
    error += (decks.F_VCO - f_free) / decks.F_VCO * enabled
    shift = (TARGET_PS * 1e-12 - error + T_VCO / 2) % T_VCO - T_VCO / 2
    print(f"loop: free-running {f_free / 1e9:.5f} GHz, crossing error {error * 1e12:.2f} ps; vctrl {tune_lock:.4f} V, reference moved {shift * 1e12:.2f} ps", flush=True)

    # ten cycles with the pump on
    stop = enabled + CYCLES * T_REF + T_REF / 2 + 0.3e-9
    spice.run(folder, "locked", top_deck(vdd, code, tune_lock, shift, enable_at, stop, "locked"))
    time, wave = waves(folder, "locked")
    edges = sampling_edges(time, wave, vdd)
    edges = edges[ENABLED_EDGE:ENABLED_EDGE + CYCLES + 1]
    if len(edges) != CYCLES + 1:
        raise measure.MeasureError(f"found {len(edges)} sampling edges after the pump was enabled, not {CYCLES + 1}")
    held = measure.sample(time, wave["held"], edges + T_REF / 2 - 0.1e-9)
    tracking = np.zeros_like(time, dtype=bool)
    for start in edges:
        tracking |= (time > start - T_REF / 2 + 0.5e-9) & (time < start - 0.1e-9)
    amplitude = (wave["hold"][tracking].max() - wave["hold"][tracking].min()) / 4
    errors = measure.held_phase_error(held, amplitude, decks.F_VCO) * 1e12
    for index, value in enumerate(errors):
        print(f"  edge {index:2d}: held {held[index] * 1e3:7.2f} mV, error {value:7.3f} ps", flush=True)
    np.savetxt(folder / "errors.csv", np.column_stack([np.arange(len(errors)), errors]), delimiter=",", header="cycle,error_ps", fmt="%.6g")

    # counts and power
    vco_edges = measure.crossings(time, wave["tank"], 0.0, -1)
    ratio = measure.cycles_between(vco_edges, edges[0], edges[-1]) / CYCLES
    divider = measure.crossings(time, wave["div_pfd"], vdd / 2, +1)
    try:
        if len(divider) < 2:
            raise measure.MeasureError(f"div30 gave {len(divider)} output edges")
        div_ratio = f"{measure.cycles_between(vco_edges, divider[-2], divider[-1]):.4f}"
    except measure.MeasureError as error:
        div_ratio = None
        print(f"loop: no divider ratio: {error}")
    window = time >= edges[0]
    power = -np.trapezoid(wave["supply"][window], time[window]) / (time[window][-1] - time[window][0]) * vdd

    print(f"lock_code = {code}")
    print(f"vctrl_v = {tune_lock:.4f}")
    print(f"amplitude_v = {amplitude:.4f}")
    print(f"start_error_ps = {errors[0]:.3f}")
    print(f"end_error_ps = {errors[-1]:.3f}")
    print(f"correction = {measure.correction(errors):.4f}")
    print(f"ratio = {ratio:.4f}")
    if div_ratio:
        print(f"div_ratio = {div_ratio}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"loop: {error}")
