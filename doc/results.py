#!/usr/bin/env python3
"""Results table for the README from a sign-off run's spec/table.md and spec/values.csv"""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
CONFIGS = ("signoff/mimlock.limits.toml", "signoff/mimlock.toml")


class ResultsError(Exception):
    pass


def rows_by_name(root=ROOT):
    """Each row of the configuration by its name: its bench and its limits."""
    found = {}
    for name in CONFIGS:
        for row in tomllib.loads((root / name).read_text()).get("spec", []):
            found[row["name"]] = {"bench": row["figure"].split(".")[0], "min": row.get("min"), "max": row.get("max")}
    return found


def values_by_name(path):
    """Each row's figures as (corner, where, value, netlist), in the order the run wrote them."""
    found = {}
    try:
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                where = line["where"]
                corner = where.split()[0]
                value = float(line["value"]) if line["value"] else None
                found.setdefault(line["row"], []).append((corner, where, value, line["netlist"]))
    except (OSError, KeyError, ValueError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    return found


def margin(value, limits):
    """Distance of a figure inside its nearer limit, negative outside; a row with no limit has none."""
    inside = [value - limits["min"]] if limits.get("min") is not None else []
    inside += [limits["max"] - value] if limits.get("max") is not None else []
    return min(inside) if inside else 0.0


def worst_at(figures, corner, limits):
    """The figure of a corner nearest its limit or farthest past it, over every point the row sweeps there."""
    values = [value for name, _, value, _ in figures if name == corner and value is not None]
    if not values:
        return None
    return min(values, key=lambda value: margin(value, limits))


def number(value):
    return "" if value is None else f"{value:.5g}"


def table(lines, values, rows):
    """Markdown lines of the results table: each row's figure at every corner, its worst and its status."""
    measured = [line for line in lines if line.split("|")[3].strip()]
    if len(measured) != len(values):
        raise ResultsError(f"{len(measured)} measured lines in table.md against {len(values)} rows in values.csv")
    names = iter(values)
    out = ["| row | bench | limit | unit | " + " | ".join(CORNERS) + " | worst | netlist | status |",
           "|---|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ResultsError(f"cannot read the table line {line!r}")
        words, limit, worst, unit, where, _, _, status = cells
        if not worst:
            out.append(f"| ({words}) |  | {limit} | {unit} | " + " | ".join("" for _ in CORNERS) + f" |  |  | {status} |")
            continue
        name = next(names)
        figures = values[name]
        try:
            worst_value = float(worst)
        except ValueError:
            raise ResultsError(f"the line {words!r} has no number for its worst figure: {worst!r}") from None
        # The pairing holds only where the worst figure is one of that row's own figures
        if not any(value is not None and abs(value - worst_value) <= 5e-4 * max(1e-3, abs(worst_value)) for _, _, value, _ in figures):
            raise ResultsError(f"the line {words!r} does not pair with row {name}")
        limits = rows.get(name, {})
        corners = [number(worst_at(figures, corner, limits)) for corner in CORNERS]
        netlist = ", ".join(sorted({kind for _, _, _, kind in figures}))
        out.append(f"| {name} | {limits.get('bench', '')} | {limit} | {unit} | " + " | ".join(corners)
                   + f" | {worst} ({where}) | {netlist} | {status} |")
    return out


def main(spec_folder, target, run):
    folder = pathlib.Path(spec_folder)
    try:
        values = values_by_name(folder / "values.csv")
        text = (folder / "table.md").read_text()
    except OSError as error:
        sys.exit(f"results: {error}")
    except ResultsError as error:
        sys.exit(f"results: {error}")
    lines = [line for line in text.split("\n") if line.startswith("|")][2:]
    try:
        out = table(lines, values, rows_by_name())
    except ResultsError as error:
        sys.exit(f"results: {error}")
    text = "\n".join(out) + (f"\n\nFigures from {run}. A corner's column holds the figure nearest its limit there, over every"
                             " point the row sweeps. Rows without a figure are on the pending list; their words stand in brackets.\n")
    pathlib.Path(target).write_text(text)
    print(f"results: wrote {len(out) - 2} rows to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: doc/results.py RUN/spec TARGET.md 'the run that made the figures'")
    main(*sys.argv[1:4])
