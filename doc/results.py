#!/usr/bin/env python3
"""Results table for the README from a sign-off run's spec/table.md and spec/values.csv"""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def rows_by_name():
    """Bench of each row of the configuration, by the row's name."""
    found = {}
    for name in ("signoff/mimlock.limits.toml", "signoff/mimlock.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            found[row["name"]] = row["figure"].split(".")[0]
    return found


def values_by_name(path):
    """Each row's figures by corner, in the order the run wrote them."""
    found = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            found.setdefault(line["row"], []).append((line["where"], line["value"], line["netlist"]))
    return found


def main(spec_folder, target, run):
    # Pair the table's lines with the rows named in values.csv, which the run writes in the same order, and
    # check each pairing by the worst figure, which must be one of that row's own figures.
    folder = pathlib.Path(spec_folder)
    benches = rows_by_name()
    values = values_by_name(folder / "values.csv")
    lines = [line for line in (folder / "table.md").read_text().split("\n") if line.startswith("|")][2:]
    measured = [line for line in lines if line.split("|")[3].strip()]
    if len(measured) != len(values):
        sys.exit(f"results: {len(measured)} measured lines in table.md against {len(values)} rows in values.csv")
    names = iter(values)
    out = ["| row | bench | limit | worst | unit | corner | netlist | status |", "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            sys.exit(f"results: cannot read the table line {line!r}")
        words, limit, worst, unit, where, _, _, status = cells
        if not worst:
            out.append(f"| ({words}) |  | {limit} |  | {unit} |  |  | {status} |")
            continue
        name = next(names)
        figures = values[name]
        if not any(abs(float(value) - float(worst)) <= 5e-4 * max(1e-3, abs(float(worst))) for _, value, _ in figures if value):
            sys.exit(f"results: the line {words!r} does not pair with row {name}")
        netlist = ", ".join(sorted({kind for _, _, kind in figures}))
        out.append(f"| {name} | {benches.get(name, '')} | {limit} | {worst} | {unit} | {where} | {netlist} | {status} |")
    text = "\n".join(out) + f"\n\nFigures from {run}. Rows without a figure are on the pending list; their words stand in brackets.\n"
    pathlib.Path(target).write_text(text)
    print(f"results: wrote {len(out) - 2} rows to {target}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
