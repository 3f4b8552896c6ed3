#!/usr/bin/env python3
"""Cold start of the logic on the real-number model, from supply ramp to the lock flag

cold_start_us(params, folder) builds the Verilator testbench of the logic bench in folder
(once, rebuilt when a source is newer), runs its cold_start case with the given parameters
and returns the time in microseconds from the start of the 1 us supply ramp to the rise of
the lock flag. It raises ColdStartError when the build or the run fails, when no lock comes
within 20 us, or when a check of the lock itself fails (vctrl outside 0.3-0.7 V, the VCO not
at 30 reference cycles).

Keys of params (SI units; a key left out keeps the typical value in
model/rn/mimlock_rn_params.sv; an unknown key is an error):

    band_hz           list of 16 VCO frequencies, Hz, at preset vctrl and tail code 7
    kvco_hz_per_v     VCO gain over the fine range, Hz/V
    vctrl_preset_v    preset level of vctrl, V
    vctrl_low_v       lower end of the fine range, V
    vctrl_high_v      upper end of the fine range, V
    tail_hz           frequency shift per tail code, Hz
    pushing_hz_per_v  frequency against vddvco, Hz/V
    vco_start_s       delay from vddvco up to oscillation, s
    amp_code0_v       differential peak-to-peak amplitude at tail code 0, V
    amp_per_code_v    amplitude added per tail code, V
    amp_tau_s         amplitude settling time constant, s
    amp_ok_v          peak detector threshold, V
    amp_tail0_v ...   amplitude at each tail code 0 to 7, V (zero for a code that does not run)
    tail0_offset_hz ...  frequency shift of each tail code against code 7, Hz (in place of tail_hz)
    div_free_hz       first divide-by-2's output with en_div high and a still tank, Hz
    ldo_ready_s       time from en to ldo_ok, s
    vddvco_v          regulated level, V
    div_delay_s       div30 output delay, s
    div4_delay_s      delay of each div4 stage, s
    refbuf_delay_s    clk_ctl and ref_pfd delay from the reference, s
    pfd_reset_s       PFD reset-path delay, s
    near_window_s     PFD coincidence window, s
    fllcp_a           helper pump current, A
    fllcp_mismatch    up/down current mismatch, fraction
    kpd_v_per_rad     sampler gain 2A, V/rad
    gm_s              sscp transconductance, S
    sscp_linear_v     held difference with the pump 10 % below linear, V
    sscp_leak_a       disabled sscp current into vctrl, A
    r_ohm, c1_f, c2_f loop filter
    preset_ohm        preset switch resistance, ohm
    ref_hz            reference frequency, Hz
    ref_duty          reference duty cycle, fraction
    step_s            model time step, s

The model checks each value against its range at the start of the run and fails the run on
any value outside it.
"""

import importlib.util
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KEYS = {
    "kvco_hz_per_v", "vctrl_preset_v", "vctrl_low_v", "vctrl_high_v", "tail_hz", "pushing_hz_per_v",
    "vco_start_s", "amp_code0_v", "amp_per_code_v", "amp_tau_s", "amp_ok_v", "ldo_ready_s", "vddvco_v",
    "div_delay_s", "div4_delay_s", "refbuf_delay_s", "pfd_reset_s", "near_window_s", "fllcp_a",
    "fllcp_mismatch", "kpd_v_per_rad", "gm_s", "sscp_linear_v", "sscp_leak_a", "r_ohm", "c1_f", "c2_f",
    "preset_ohm", "ref_hz", "ref_duty", "step_s", "div_free_hz",
} | {f"amp_tail{code}_v" for code in range(8)} | {f"tail{code}_offset_hz" for code in range(8)}


class ColdStartError(Exception):
    pass


def _bench():
    """The logic bench's build and parsing, loaded from benches/logic.py."""
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def plusargs(params):
    """Command-line overrides for the testbench; reject unknown keys and values that are not finite numbers."""
    arguments = []
    for key, value in params.items():
        if key == "band_hz":
            values = list(value)
            if len(values) != 16:
                raise ColdStartError(f"band_hz needs 16 values, got {len(values)}")
            for code, hertz in enumerate(values):
                arguments.append(f"+band{code}_hz={_number(key, hertz)!r}")
        elif key in KEYS:
            arguments.append(f"+{key}={_number(key, value)!r}")
        else:
            raise ColdStartError(f"unknown parameter {key!r}")
    return arguments


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ColdStartError(f"parameter {key} is not a finite number: {value!r}")
    return float(value)


def _binary(bench, folder):
    binary = folder / "obj" / "logic_tb"
    newest = max(path.stat().st_mtime for path in bench.sources())
    if binary.exists() and binary.stat().st_mtime > newest:
        return binary
    return bench.build(folder)


def cold_start_us(params, folder):
    """Supply ramp to lock flag in microseconds for one parameter set."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    arguments = plusargs(params)
    bench = _bench()
    try:
        binary = _binary(bench, folder)
        done = subprocess.run([str(binary), "+case=cold_start", "+scenario=cold_start", f"+verilator+seed+{bench.SEED}",
                               *arguments], cwd=folder, capture_output=True, text=True, timeout=600)
    except (bench.BenchError, OSError, subprocess.SubprocessError) as error:
        raise ColdStartError(str(error)) from error
    text = done.stdout + done.stderr
    (folder / "cold_start.log").write_text(text)
    if done.returncode:
        raise ColdStartError(f"the cold-start run exited with {done.returncode} (log {folder / 'cold_start.log'})")
    try:
        result = bench.verdict("cold_start", text)
    except bench.BenchError as error:
        raise ColdStartError(str(error)) from error
    if not result["passed"]:
        raise ColdStartError("cold start failed: " + "; ".join(result["reasons"]))
    if len(result["cold_start_us"]) != 1:
        raise ColdStartError("the cold-start run printed no single cold_start_us")
    return result["cold_start_us"][0]


def main(arguments):
    folder = ROOT / "build" / "cold_start"
    params = {}
    for argument in arguments:
        match = re.fullmatch(r"--folder=(.+)|(\w+)=(.+)", argument)
        if not match:
            sys.exit(f"cold_start: expected name=value or --folder=PATH, got {argument!r}")
        if match[1]:
            folder = pathlib.Path(match[1])
        elif match[2] == "band_hz":
            params["band_hz"] = [float(value) for value in match[3].split(",")]
        else:
            params[match[2]] = float(match[3])
    try:
        print(f"cold_start_us = {cold_start_us(params, folder):.3f}")
    except ColdStartError as error:
        sys.exit(f"cold_start: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
