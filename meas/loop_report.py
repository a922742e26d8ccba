#!/usr/bin/env python3
# ==============================================================================
# loop_report.py    phase margins from double-injection data
# ==============================================================================
"""Reads loop_NAME.txt files (wrdata of va vb ia ib) from the run folder
and prints `FIGURE = degrees` for each FILE=FIGURE argument, then the
worst cases that worst.py names for --bench and the operating-point
figures of run.log."""

import argparse
import os
import sys
from pathlib import Path

from loopgain import loop_gain, worst_margin
from oplog import report as op_report
from spicedata import DataError, read_complex
from worst import RULES, report as worst_report


def margin_of(path):
    frequency, (va, vb, ia, ib) = read_complex(path, 4)
    return worst_margin(frequency, loop_gain(va, vb, ia, ib))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", metavar="FILE=FIGURE")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--bench", choices=sorted(RULES))
    args = parser.parse_args(argv)
    status = 0
    for pair in args.pairs:
        name, _, figure = pair.partition("=")
        if not figure:
            print(f"loop_report: {pair}: expected FILE=FIGURE", file=sys.stderr)
            return 2
        try:
            crossing, margin = margin_of(Path(args.dir) / name)
        except DataError as error:
            print(f"loop_report: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{figure} = {margin:.2f}")
        print(f"{figure.replace('_deg', '')}_crossing_hz = {crossing:.4g}")
    if args.bench and worst_report(args.bench, args.dir):
        status = 1
    if op_report(args.dir):
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
