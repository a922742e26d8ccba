#!/usr/bin/env python3
# ==============================================================================
# gm_loop_report.py    conveyor phase margins, worst per speed
# ==============================================================================
"""Reads gm_v_TAG.txt (wrdata of va vb) and gm_i_TAG.txt (wrdata of ia ib)
for every TAG = SPEED_SIDE_LEVEL from the run folder, and prints each
case's phase margin and the worst per speed as `name = value` lines, then
the conveyors' operating points and the operating-point figures of
run.log. A node x more than 50 mV from vcm means a conveyor out of
regulation, whose loop gain is void."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from loopgain import loop_gain, worst_margin
from oplog import report as op_report
from spicedata import DataError, read_complex
from worst import report as worst_report

SPEEDS = ("fast", "slow")
SIDES = ("p", "n")
LEVELS = ("zero", "full")


def case_margin(folder, tag):
    frequency, (va, vb) = read_complex(Path(folder) / f"gm_v_{tag}.txt", 2)
    current_frequency, (ia, ib) = read_complex(Path(folder) / f"gm_i_{tag}.txt", 2)
    if frequency.shape != current_frequency.shape or not np.allclose(frequency, current_frequency):
        raise DataError(f"{tag}: the two injections have different frequencies")
    return worst_margin(frequency, loop_gain(va, vb, ia, ib))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    status = 0
    for speed in SPEEDS:
        worst = None
        for side in SIDES:
            for level in LEVELS:
                tag = f"{speed}_{side}_{level}"
                try:
                    crossing, margin = case_margin(args.dir, tag)
                except DataError as error:
                    print(f"gm_loop_report: {error}", file=sys.stderr)
                    status = 1
                    continue
                print(f"pm_{tag}_deg = {margin:.2f}")
                print(f"crossing_{tag}_hz = {crossing:.4g}")
                if worst is None or margin < worst:
                    worst = margin

        # a speed with a missing case prints no worst figure, so its row fails
        if worst is not None and status == 0:
            print(f"pm_{speed}_deg = {worst:.2f}")

    if worst_report("gm_loop", args.dir):
        status = 1
    if op_report(args.dir):
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
