"""README results table from a run's spec folder, on made-up runs"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = {"lock_corners": {"bench": "loop", "min": 0.2, "max": None},
        "power": {"bench": "loop", "min": None, "max": 35},
        "divider_counts": {"bench": "divider", "min": 29.95, "max": 30.05}}


def run(folder, values, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    (folder / "table.md").write_text(HEAD + "".join(f"{line}\n" for line in lines))
    return results.values_by_name(folder / "values.csv"), [line for line in (folder / "table.md").read_text().split("\n")
                                                            if line.startswith("|")][2:]


def test_every_corner_shows_its_own_figure(tmp_path):
    print("correction met at tt and fast, missed at slow: all three corners stand in the row")
    values, lines = run(tmp_path, ["lock_corners,tt,0.92,,schematic", "lock_corners,slow,0.11,,schematic",
                                   "lock_corners,fast,1.03,,schematic"],
                        ["| share removed | at least 0.2 | 0.11 |  | slow | 0.11 | 1.03 | missed on the schematic |"])
    out = results.table(lines, values, ROWS)
    assert out[2] == "| lock_corners | loop | at least 0.2 |  | 0.92 | 0.11 | 1.03 | 0.11 (slow) | schematic | missed on the schematic |"


def test_a_swept_row_shows_each_corner_worst_point_in_either_order(tmp_path):
    print("divider counts at two clocks a corner, 30.2 and 29.99 at slow: slow shows 30.2 whichever comes first")
    for order in ((30.2, 29.99), (29.99, 30.2)):
        values, lines = run(tmp_path / str(order[0]), [
            "divider_counts,tt fclk=5.5e9,30.0,,schematic", "divider_counts,tt fclk=7e9,30.01,,schematic",
            f"divider_counts,slow fclk=5.5e9,{order[0]},,schematic", f"divider_counts,slow fclk=7e9,{order[1]},,schematic"],
            ["| counts | at least 29.95, at most 30.05 | 30.2 |  | slow fclk=5.5e9 | 29.99 | 30.2 | missed on the schematic |"])
        cells = [cell.strip() for cell in results.table(lines, values, ROWS)[2].strip("|").split("|")]
        assert cells[4:7] == ["30.01", "30.2", ""]


def test_max_rows_pick_the_largest_and_min_rows_the_smallest(tmp_path):
    print("power 22 and 36 mW at one corner shows 36; a minimum row with 0.5 and 0.3 shows 0.3")
    figures = [("tt", "tt a", 22.0, "schematic"), ("tt", "tt b", 36.0, "schematic")]
    assert results.worst_at(figures, "tt", ROWS["power"]) == 36.0
    assert results.worst_at(list(reversed(figures)), "tt", ROWS["power"]) == 36.0
    figures = [("slow", "slow a", 0.5, "schematic"), ("slow", "slow b", 0.3, "schematic")]
    assert results.worst_at(figures, "slow", ROWS["lock_corners"]) == 0.3
    assert results.worst_at(figures, "fast", ROWS["lock_corners"]) is None


def test_a_row_without_figures_keeps_its_words(tmp_path):
    values, lines = run(tmp_path, ["power,tt,22.7,mW,schematic"],
                        ["| supply power | at most 35 | 22.7 | mW | tt | 22.7 | 22.7 | met on the schematic |",
                         "| reference spur, untrimmed | at most -40 |  | dBc |  |  |  | not measured |"])
    out = results.table(lines, values, ROWS)
    assert out[3].startswith("| (reference spur, untrimmed) |") and out[3].endswith("| not measured |")
    assert "| 22.7 |  |  | 22.7 (tt) |" in out[2]


def test_mismatched_or_garbled_runs_fail(tmp_path):
    print("a table line whose worst is not the row's figure, a count mismatch, a garbled line and a missing file fail")
    values, lines = run(tmp_path / "a", ["power,tt,22.7,mW,schematic"],
                        ["| supply power | at most 35 | 30.1 | mW | tt | 30.1 | 30.1 | met on the schematic |"])
    with pytest.raises(results.ResultsError, match="does not pair"):
        results.table(lines, values, ROWS)
    values, lines = run(tmp_path / "b", ["power,tt,22.7,mW,schematic", "lock_corners,tt,0.9,,schematic"],
                        ["| supply power | at most 35 | 22.7 | mW | tt | 22.7 | 22.7 | met on the schematic |"])
    with pytest.raises(results.ResultsError, match="measured lines"):
        results.table(lines, values, ROWS)
    values, lines = run(tmp_path / "c", ["power,tt,22.7,mW,schematic"], ["| supply power | at most 35 | 22.7 | mW |"])
    with pytest.raises(results.ResultsError, match="cannot read"):
        results.table(lines, values, ROWS)
    with pytest.raises(results.ResultsError, match="cannot read"):
        results.values_by_name(tmp_path / "missing.csv")


def test_rows_come_from_both_configurations():
    rows = results.rows_by_name()
    assert rows["lock_corners"]["bench"] == "loop" and rows["lock_corners"]["min"] == 0.2
    assert rows["vco_pushing"]["min"] == -150 and rows["vco_pushing"]["max"] == 150
