#!/usr/bin/env python3
# ==============================================================================
# oplog.py    operating-point fallbacks in an ngspice log
# ==============================================================================
"""Reads run.log of an ngspice run and prints how many operating points
fell back to a transient (`op_fallbacks`) and how many steppings were
started (`op_steppings`). A missing log, or one without an analysis, fails."""

import argparse
import os
import sys
from pathlib import Path

# gmin and source stepping end in a true DC solution and are only counted.
# The transient fallback ends wherever the slowest node has got to by then,
# which leaves latches, CMFB loops and the bench servos undefined.
STEPPINGS = (
    "Go directly to gmin stepping",
    "Starting dynamic gmin stepping",
    "Starting true gmin stepping",
    "Starting spice3 gmin stepping",
    "Starting source stepping",
)
FALLBACK = "Transient op started"
RUN_MARK = "Doing analysis at TEMP"


class LogError(RuntimeError):
    """The log is missing or shows no simulation."""


def count_notes(text):
    """(fallbacks, steppings) over every operating point in the log."""
    if RUN_MARK not in text:
        raise LogError("no analysis in the log")
    lines = text.splitlines()
    fallbacks = sum(1 for line in lines if FALLBACK in line)
    steppings = sum(1 for line in lines if any(note in line for note in STEPPINGS))
    return fallbacks, steppings


def read_notes(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: missing")
    try:
        return count_notes(path.read_text(errors="replace"))
    except LogError as error:
        raise LogError(f"{path}: {error}") from None


def report(folder):
    """Prints both figures; returns 0, or 1 when the log can't be judged."""
    try:
        fallbacks, steppings = read_notes(Path(folder) / "run.log")
    except LogError as error:
        print(f"oplog: {error}", file=sys.stderr)
        return 1
    print(f"op_fallbacks = {fallbacks}")
    print(f"op_steppings = {steppings}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    return report(args.dir)


if __name__ == "__main__":
    sys.exit(main())
