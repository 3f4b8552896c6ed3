#!/usr/bin/env python3
"""Results table for the README from a sign-off run's spec/table.md"""

import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def rows_by_about():
    """The name and bench of each row, keyed by the row's words as the table prints them, in file order."""
    found = {}
    for name in ("signoff/mimlock.limits.toml", "signoff/mimlock.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            found.setdefault(row.get("about", row["name"]), []).append((row["name"], row["figure"].split(".")[0]))
    return found


def main(table, target, run):
    about = rows_by_about()
    lines = [line for line in pathlib.Path(table).read_text().split("\n") if line.startswith("|")][2:]
    out = ["| row | bench | limit | worst | unit | corner | status |", "|---|---|---|---|---|---|---|"]
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            sys.exit(f"results: cannot read the table line {line!r}")
        words, limit, worst, unit, where, _, _, status = cells
        if not about.get(words):
            sys.exit(f"results: no row of the configuration reads {words!r}")
        name, bench = about[words].pop(0)
        out.append(f"| {name} | {bench} | {limit} | {worst} | {unit} | {where} | {status} |")
    text = "\n".join(out) + f"\n\nFigures from {run}. Rows without a figure are on the pending list.\n"
    pathlib.Path(target).write_text(text)
    print(f"results: wrote {len(out) - 2} rows to {target}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
