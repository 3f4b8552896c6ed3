#!/usr/bin/env python3
"""Run time of a deck bench, from ngspice's own account in its log"""

import os
import pathlib
import re
import sys

PATTERN = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def wall_seconds(text):
    """Sum of every 'Total elapsed time' line; a log without one is an error."""
    found = PATTERN.findall(text)
    if not found:
        raise ValueError("the log has no 'Total elapsed time' line: the deck must end its control section with 'rusage totalcputime'")
    return sum(float(value) for value in found)


def main():
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        print(f"wall_s = {wall_seconds(log.read_text()):.1f}")
    except (OSError, ValueError) as error:
        sys.exit(f"wall_time: {error}")


if __name__ == "__main__":
    main()
