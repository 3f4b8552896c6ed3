"""Logic bench: case verdicts, figures and parameter files"""

import importlib.util
import math
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", ROOT / "benches" / "logic.py")
cold = load("cold_start", ROOT / "model" / "cold_start.py")


def stop_case(label, periods, moved=0, pump=0, passed=True):
    verdict = f"case {label}: pass" if passed else f"case {label}: fail: late flag"
    return logic.verdict(label, f"ref_loss_periods = {periods}\ncodes_moved = {moved}\n"
                                f"pump_on_periods = {pump}\n{verdict}\nsim_us = 20.000\n")


def plain_case(label, passed=True):
    verdict = f"case {label}: pass" if passed else f"case {label}: fail: no lock"
    return logic.verdict(label, f"cold_start_us = 14.880\n{verdict}\nsim_us = 16.000\n")


# Verdicts
def test_passing_case_reads_its_figures():
    result = plain_case("cold_start")
    assert result["passed"] and result["reasons"] == []
    assert result["cold_start_us"] == [14.88]


def test_failing_case_keeps_every_reason():
    text = "case tail_shift: fail: band not moved\ncase tail_shift: fail: vctrl 0.76 V\nsim_us = 9.0\n"
    result = logic.verdict("tail_shift", text)
    assert not result["passed"]
    assert result["reasons"] == ["band not moved", "vctrl 0.76 V"]


def test_case_without_verdict_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.verdict("skew_sweep", "sim_us = 30.0\n")


def test_case_with_pass_and_fail_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.verdict("skew_sweep", "case skew_sweep: pass\ncase skew_sweep: fail: x\nsim_us = 3.0\n")


def test_verdict_of_another_case_does_not_count():
    with pytest.raises(logic.BenchError):
        logic.verdict("cold_start", "case cold_start_slow: pass\nsim_us = 16.0\n")


def test_run_cut_short_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.verdict("cold_start", "case cold_start: pass\n")


def test_garbled_figure_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.verdict("ref_stop_fll", "ref_loss_periods = nan\ncase ref_stop_fll: pass\nsim_us = 20.0\n")


# Bench figures
def test_worst_flag_delay_in_either_order():
    early, late = stop_case("ref_stop_fll", 9.26), stop_case("ref_stop_search", 15.2)
    assert logic.summarise([early, late])["ref_loss_periods"] == 15.2
    assert logic.summarise([late, early])["ref_loss_periods"] == 15.2


def test_code_changes_add_up_and_pump_periods_take_the_worst():
    results = [stop_case("ref_stop_trim", 12.0, moved=1, pump=0), stop_case("ref_stop_locked", 9.0, moved=2, pump=3)]
    figures = logic.summarise(results)
    assert figures["codes_moved"] == 3
    assert figures["pump_on_periods"] == 3
    figures = logic.summarise(results[::-1])
    assert figures["codes_moved"] == 3 and figures["pump_on_periods"] == 3


def test_failed_cases_are_counted():
    results = [stop_case("ref_stop_trim", 12.0), plain_case("cold_start", passed=False),
               plain_case("late_vco", passed=False)]
    assert logic.summarise(results)["failures"] == 2


def test_stop_case_that_never_stopped_reads_as_never_flagged():
    never = logic.verdict("ref_stop_locked", "case ref_stop_locked: fail: no lock\nsim_us = 20.0\n")
    figures = logic.summarise([stop_case("ref_stop_trim", 12.0), never])
    assert figures["ref_loss_periods"] == 999.0
    assert figures["failures"] == 1


def test_passing_stop_case_without_figures_is_an_error():
    silent = logic.verdict("ref_stop_trim", "case ref_stop_trim: pass\nsim_us = 20.0\n")
    with pytest.raises(logic.BenchError):
        logic.summarise([silent])


def test_no_stop_case_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.summarise([plain_case("cold_start")])


def test_reset_figure_needs_exactly_one_line():
    assert logic.x_outputs("reset_tb: x\nx_outputs = 2\n") == 2
    with pytest.raises(logic.BenchError):
        logic.x_outputs("reset_tb: finished\n")
    with pytest.raises(logic.BenchError):
        logic.x_outputs("x_outputs = 0\nx_outputs = 0\n")


# Parameter files and cold-start parameters
def test_parameter_file_becomes_plusargs():
    text = "# comment\nkvco_hz_per_v = 378e6   # low gain\n\nband3_hz = 5.665e9\n"
    assert logic.read_params(text) == ["+kvco_hz_per_v=378e6", "+band3_hz=5.665e9"]


@pytest.mark.parametrize("line", ["kvco_hz_per_v 378e6", "kvco_hz_per_v = fast", "Kvco = 1", "= 3"])
def test_garbled_parameter_line_is_an_error(line):
    with pytest.raises(logic.BenchError):
        logic.read_params(line)


def test_parameter_files_parse():
    print("every parameter file of the bench's cases gives a whole band table")
    for name in sorted({params or logic.TYPICAL for _, _, params in logic.CASES}):
        arguments = logic.read_params((ROOT / "tests" / "cases" / "logic" / name).read_text())
        assert sum(argument.startswith("+band") for argument in arguments) == 16


def test_cold_start_parameters():
    arguments = cold.plusargs({"kvco_hz_per_v": 420e6, "band_hz": [5.5e9 + 60e6 * code for code in range(16)]})
    assert "+kvco_hz_per_v=420000000.0" in arguments
    assert "+band15_hz=6400000000.0" in arguments
    assert len(arguments) == 17


@pytest.mark.parametrize("params", [{"kvco": 420e6}, {"band_hz": [6e9] * 15}, {"gm_s": math.nan},
                                    {"gm_s": "9.5e-6"}, {"r_ohm": True}])
def test_cold_start_rejects_bad_parameters(params):
    with pytest.raises(cold.ColdStartError):
        cold.plusargs(params)


# The reset test must see an output that reset leaves unknown
def needs(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def test_reset_test_catches_an_unreset_output(tmp_path):
    needs("iverilog")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    sequencer = tmp_path / "rtl" / "mimlock_sequencer.sv"
    text = sequencer.read_text()
    assert text.count("      tail <= 3'd7;\n      en <= 1'b0;") == 1
    sequencer.write_text(text.replace("      tail <= 3'd7;\n      en <= 1'b0;", "      en <= 1'b0;"))
    assert logic.reset_test(tmp_path, root=tmp_path) > 0


def test_reset_test_passes_the_logic(tmp_path):
    needs("iverilog")
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_without_sources_is_an_error(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.reset_test(tmp_path, root=tmp_path)


def test_logic_is_lint_clean():
    needs("verilator")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "mimlock_logic", *sources],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_watchdog_fault_applies_to_the_logic(tmp_path):
    needs("patch")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_watchdog_limit.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "parameter int QUIET_LIMIT = 12" in (tmp_path / "rtl" / "mimlock_watchdog.sv").read_text()


# Codes against model/codes.py
def params_text(tail_hz=-20e6, threshold=0.8):
    lines = [f"band{code}_hz = {5.55e9 + 63.3e6 * code:.6e}" for code in range(16)]
    lines += [f"tail_hz = {tail_hz}", f"amp_ok_v = {threshold}"]
    lines += [f"amp_tail{code}_v = {0.6 + 0.08 * code:.3f}" for code in range(8)]
    return "\n".join(lines) + "\n"


def test_expected_codes_follow_the_amplitude_table():
    print("threshold 0.8 V on 0.6 + 0.08 V a code: tail 3; at 0.9 V: tail 4")
    assert logic.expected_codes(params_text()).tail == 3
    assert logic.expected_codes(params_text(threshold=0.9)).tail == 4


def run_text(picked, band_shift=0, tail_shift=0):
    """A log with the windows model/codes.py would read and the codes locked."""
    lines = [f"  cold_start: band {band} read {count} at 1.000 us" for band, count in picked.trials + picked.checks]
    lines.append(f"picked band {picked.band + band_shift} tail {picked.tail + tail_shift}")
    return "\n".join(lines) + "\n"


def test_check_codes_flags_a_different_pick():
    print("a run that locked at the picked code, then one a code off in band and in tail, then one that printed none")
    picked = logic.expected_codes(params_text())
    assert logic.check_codes("cold_start", run_text(picked), params_text()) == []
    assert logic.check_codes("cold_start", run_text(picked, band_shift=1), params_text())
    assert logic.check_codes("cold_start", run_text(picked, tail_shift=1), params_text())
    assert logic.check_codes("cold_start", "", params_text())


def test_replay_follows_the_counts_read():
    print("a trial read one count higher changes the search, and the replay follows it")
    picked = logic.expected_codes(params_text())
    trials = [(band, count + (1 if index == 2 else 0)) for index, (band, count) in enumerate(picked.trials)]
    text = "".join(f"  cold_start: band {band} read {count} at 1.000 us\n" for band, count in trials)
    with pytest.raises(logic.BenchError):
        logic.replayed_codes(text + "picked band 0 tail 0\n", params_text())


def test_expected_codes_need_an_amplitude_table():
    print("a parameter file without amplitudes")
    text = "\n".join(line for line in params_text().splitlines() if not line.startswith("amp_tail")) + "\n"
    with pytest.raises(logic.BenchError):
        logic.expected_codes(text)
