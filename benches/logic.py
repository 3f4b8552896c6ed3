#!/usr/bin/env python3
"""Logic bench: the RTL around the real-number model in Verilator, and the reset test in Icarus"""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import codes  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEED = 1

# Cases: printed name, testbench scenario, parameter file under tests/cases/logic (None: the typical fits)
TYPICAL = "tt.params"
CASES = [
    ("cold_start", "cold_start", None),
    ("cold_start_slow", "cold_start", "slow.params"),
    ("cold_start_fast", "cold_start", "fast.params"),
    ("cold_start_low_gain", "cold_start", "low_gain.params"),
    ("cold_start_high_gain", "cold_start", "high_gain.params"),
    ("ref_stop_search", "ref_stop_search", None),
    ("ref_stop_aligned", "ref_stop_aligned", None),
    ("ref_stop_trim", "ref_stop_trim", None),
    ("ref_stop_fll", "ref_stop_fll", None),
    ("ref_stop_locked", "ref_stop_locked", None),
    ("ref_stop_reset", "ref_stop_reset", None),
    ("ref_stop_ldo_wait", "ref_stop_ldo_wait", None),
    ("ref_stop_check", "ref_stop_check", None),
    ("ref_stop_handover", "ref_stop_handover", None),
    ("ref_stop_lock_wait", "ref_stop_lock_wait", None),
    ("ref_stop_fll_high", "ref_stop_fll_high", None),
    ("ref_stop_handover_high", "ref_stop_handover_high", None),
    ("ref_stop_lock_wait_high", "ref_stop_lock_wait_high", None),
    ("ref_stop_locked_high", "ref_stop_locked_high", None),
    ("ref_stop_cal_fail", "ref_stop_cal_fail", None),
    ("ref_stop_hold", "ref_stop_hold", None),
    ("ref_stop_recheck_2", "ref_stop_recheck_2", None),
    ("ref_stop_recheck_4", "ref_stop_recheck_4", None),
    ("ref_stop_recheck_4_late", "ref_stop_recheck_4_late", None),
    ("two_disturbances", "two_disturbances", None),
    ("dead_tail", "dead_tail", None),
    ("silent_vco", "silent_vco", None),
    ("silent_in_search", "silent_in_search", None),
    ("silent_vco_free", "silent_vco_free", None),
    ("silent_in_search_free", "silent_in_search_free", None),
    ("no_lock", "no_lock", None),
    ("late_vco", "late_vco", None),
    ("band_tie", "band_tie", None),
    ("out_of_range", "out_of_range", None),
    ("band_step_locked", "band_step_locked", None),
    ("tail_shift", "tail_shift", None),
    ("skew_sweep", "skew_sweep", None),
    ("registers", "registers", None),
]

STOP_FIGURES = ("ref_loss_periods", "codes_moved", "pump_on_periods")
# Stops in states where clk_wd does not run: no flag can rise, so only the codes and pumps are judged
UNWATCHED_STOPS = {"ref_stop_reset", "ref_stop_ldo_wait", "ref_stop_cal_fail"}
NUMBER = r"([-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)"


class BenchError(Exception):
    pass


def read_params(text):
    """Plusargs from a parameter file of 'name = value' lines; '#' starts a comment."""
    arguments = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([a-z][a-z0-9_]*)\s*=\s*" + NUMBER, line)
        if not match:
            raise BenchError(f"parameter line {number} is not 'name = number': {line!r}")
        arguments.append(f"+{match[1]}={match[2]}")
    return arguments


def model_tables(text):
    """Band table, tail shifts, amplitudes and threshold of a parameter file, as the real-number VCO uses them."""
    values = {}
    for argument in read_params(text):
        name, value = argument[1:].split("=")
        values[name] = float(value)
    try:
        bands = [values[f"band{code}_hz"] for code in range(16)]
        slope, threshold = values["tail_hz"], values["amp_ok_v"]
        amplitudes = []
        for code in range(8):
            if f"amp_tail{code}_v" in values and values[f"amp_tail{code}_v"] >= 0:
                amplitudes.append(values[f"amp_tail{code}_v"])
            else:
                amplitudes.append(values["amp_code0_v"] + values["amp_per_code_v"] * code)
    except KeyError as error:
        raise BenchError(f"parameter file lacks {error}, so it gives no whole band or amplitude table") from None
    shifts = [values.get(f"tail{code}_offset_hz") for code in range(8)]
    if any(shift is not None for shift in shifts):
        if any(shift is None for shift in shifts):
            raise BenchError("parameter file gives only part of the tail shift table")
    else:
        shifts = [slope * (code - codes.TOP_TAIL) for code in range(8)]
    return bands, shifts, amplitudes, threshold


def expected_codes(text):
    """Band and tail that model/codes.py picks on a parameter file's VCO, with its likeliest window counts."""
    bands, shifts, amplitudes, threshold = model_tables(text)
    return codes.pick(lambda band, tail: bands[band] + shifts[tail], lambda band, tail: amplitudes[tail] > threshold)


def replayed_codes(text, params_text):
    """model/codes.py's pick fed the window counts that the logic read, in order, and the file's amplitudes.

    A window count depends on the phase of clk_wd against clk_ctl, so only a replay of the counts read
    can hold the sequencer's rules and model/codes.py exactly in step.
    """
    _, _, amplitudes, threshold = model_tables(params_text)
    readings = iter((int(band), int(count)) for band, count in re.findall(r"(?m)^  \S+: band ([0-9]+) read ([0-9]+) at", text))

    def frequency(band, tail):
        try:
            read_band, count = next(readings)
        except StopIteration:
            raise BenchError(f"model/codes.py asks for a window at band {band} that the logic never counted") from None
        if read_band != band:
            raise BenchError(f"model/codes.py asks for band {band} where the logic counted band {read_band}")
        return (count + 0.25) / (codes.WINDOW_S * codes.EDGES_PER_CYCLE)

    picked = codes.pick(frequency, lambda band, tail: amplitudes[tail] > threshold)
    left = list(readings)
    if left:
        raise BenchError(f"the logic counted {len(left)} windows more than model/codes.py asks for: {left}")
    return picked


def check_codes(label, text, params_text):
    """Reasons against a case whose locked codes differ from model/codes.py's pick on the counts it read."""
    found = re.findall(r"(?m)^picked band ([0-9]+) tail ([0-9]+)$", text)
    if len(found) != 1:
        return [f"printed {len(found)} picked-code lines, not one"]
    band, tail = int(found[0][0]), int(found[0][1])
    try:
        replayed = replayed_codes(text, params_text)
        likeliest = expected_codes(params_text)
    except (codes.CodeError, BenchError) as error:
        return [f"model/codes.py does not follow the logic: {error}"]
    print(f"logic: case {label}: logic picked band {band} tail {tail}; model/codes.py on the counts read: "
          f"{replayed.describe()}; on the likeliest counts: band {likeliest.band} tail {likeliest.tail}", flush=True)
    if (band, tail) != (replayed.band, replayed.tail):
        return [f"logic picked band {band} tail {tail}, model/codes.py band {replayed.band} tail {replayed.tail}"]
    return []


def sources():
    """Model package first, then the model blocks, the logic and the testbench."""
    model = ROOT / "model" / "rn"
    package = model / "mimlock_rn_params.sv"
    blocks = sorted(path for path in model.glob("*.sv") if path != package)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not package.exists() or not blocks or not rtl:
        raise BenchError("model or logic sources missing")
    return [package, *blocks, *rtl, ROOT / "benches" / "logic" / "logic_tb.sv"]


def build(folder):
    """Verilate and compile the testbench; return the binary."""
    command = ["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-DMIMLOCK_SYNC_MODEL", "-j", "2",
               "--top-module", "logic_tb", "--Mdir", "obj", "-o", "logic_tb", *map(str, sources())]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj" / "logic_tb"
    if done.returncode or not binary.exists():
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
        raise BenchError(f"Verilator build failed (log {folder / 'build.log'}):\n{tail}")
    return binary


def verdict(label, text):
    """Result of one case from its output; a case that printed no verdict is an error, not a pass."""
    passed = re.search(rf"(?m)^case {re.escape(label)}: pass$", text) is not None
    reasons = re.findall(rf"(?m)^case {re.escape(label)}: fail: (.+)$", text)
    if passed == bool(reasons):
        raise BenchError(f"case {label}: no single verdict in its output")
    if not re.search(rf"(?m)^sim_us = {NUMBER}$", text):
        raise BenchError(f"case {label}: the run did not reach its end")
    figures = {}
    for name in (*STOP_FIGURES, "cold_start_us"):
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        values = []
        for value in found:
            if not re.fullmatch(NUMBER, value.strip()):
                raise BenchError(f"case {label}: unreadable {name} = {value!r}")
            values.append(float(value))
        figures[name] = values
    return {"label": label, "passed": passed, "reasons": reasons, **figures}


def summarise(results):
    """Bench figures: failed cases, the worst flag delay, code changes and pump periods after the flag."""
    stops = [result for result in results if result["label"].startswith("ref_stop")]
    if not stops:
        raise BenchError("no reference-stop case ran")
    watched = [result for result in stops if result["label"] not in UNWATCHED_STOPS]
    for result in stops:
        for name in STOP_FIGURES:
            if name == "ref_loss_periods" and result["label"] in UNWATCHED_STOPS:
                if result[name]:
                    raise BenchError(f"case {result['label']}: a flag figure from a stop with no clk_wd")
            elif not result[name] and result["passed"]:
                raise BenchError(f"case {result['label']}: passed without printing {name}")
    periods = [value for result in watched for value in result["ref_loss_periods"]]
    # A stop case that failed before its stop has no flag at all, so it counts as never flagged
    missing = any(not result["ref_loss_periods"] for result in watched)
    return {
        "failures": sum(not result["passed"] for result in results),
        "ref_loss_periods": 999.0 if missing else max(periods),
        "codes_moved": int(sum(value for result in stops for value in result["codes_moved"])),
        "pump_on_periods": int(max([value for result in stops for value in result["pump_on_periods"]], default=999)),
    }


def run_case(binary, folder, label, scenario, params):
    arguments = [f"+case={label}", f"+scenario={scenario}", f"+verilator+seed+{SEED}"]
    arguments += read_params((ROOT / "tests" / "cases" / "logic" / (params or TYPICAL)).read_text())
    done = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(text)
    if done.returncode:
        raise BenchError(f"case {label}: simulation exited with {done.returncode} (log {folder / (label + '.log')})")
    return text


def x_outputs(text):
    found = re.findall(r"(?m)^x_outputs = ([0-9]+)$", text)
    if len(found) != 1:
        raise BenchError("reset test printed no single x_outputs line")
    return int(found[0])


def reset_test(folder, root=ROOT):
    """Icarus run of the logic alone through three resets; count output bits ever unknown after reset."""
    rtl = sorted((root / "rtl").glob("*.sv"))
    bench = ROOT / "benches" / "logic" / "reset_tb.sv"
    if not rtl:
        raise BenchError(f"no logic sources under {root / 'rtl'}")
    done = subprocess.run(["iverilog", "-g2012", "-o", "reset.vvp", *map(str, rtl), str(bench)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"Icarus build failed: {(done.stdout + done.stderr).strip()[-2000:]}")
    done = subprocess.run(["vvp", "-n", "reset.vvp"], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "reset.log").write_text(text)
    if done.returncode:
        raise BenchError(f"Icarus reset test exited with {done.returncode}")
    for line in text.splitlines():
        if line.startswith("reset_tb:"):
            print(f"logic: {line}", flush=True)
    return x_outputs(text)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        print("logic: building the testbench in Verilator", flush=True)
        binary = build(folder)
        results = []
        for label, scenario, params in CASES:
            text = run_case(binary, folder, label, scenario, params)
            result = verdict(label, text)
            if scenario == "cold_start":
                reasons = check_codes(label, text, (ROOT / "tests" / "cases" / "logic" / (params or TYPICAL)).read_text())
                result["reasons"] += reasons
                result["passed"] = result["passed"] and not reasons
            results.append(result)
            if result["passed"]:
                print(f"logic: case {label}: pass", flush=True)
            for reason in result["reasons"]:
                print(f"logic: case {label}: fail: {reason}", flush=True)
        figures = summarise(results)
        print("logic: reset test in Icarus", flush=True)
        unknown = reset_test(folder)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", flush=True)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"x_outputs = {unknown}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
