#!/usr/bin/env python3
# ==============================================================================
# worst.py    worst cases of the figures that a deck echoes
# ==============================================================================
"""Reads the `name = value` lines that a deck echoes into run.log, prints
the worst case of each group that RULES names for the bench, then the
operating-point figures of run.log. Every case of a group must be there
exactly once and read as a finite number, or the group prints nothing."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from oplog import report as op_report
from spicedata import DataError

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def cases(pattern, **choices):
    """Every name that `pattern` gives over the product of the choices."""
    names = [pattern]
    for key, values in choices.items():
        names = [name.replace("{" + key + "}", str(value)) for name in names for value in values]
    return names


# ------------------------------------------------------------------------------
# Rules per bench
# ------------------------------------------------------------------------------
# (figure, kind, cases): kind is max, min, absmax, or within:N, which prints 1
# when every case lies within +-N and 0 otherwise.
#
# An integrator output or conveyor node more than 50 mV from vcm means an
# amplifier out of regulation, whose loop or noise gain is void. The
# balancing input shows whether the held DAC carries its current, because
# the bench servo would absorb a dead DAC.

SPEEDS = ("fast", "slow")
COPY_CASES = ("x1p_high_dp0", "x1p_high_dp1", "x1p_low_dp0", "x1p_low_dp1")
STATES = ("dp0", "dp1")

RULES = {
    "copy_swing": [
        ("copy_err_pct",        "max", cases("copy_err_pct_{case}", case=COPY_CASES)),
        ("copy_least_vds_mv",   "min", cases("copy_least_vds_mv_{case}", case=COPY_CASES)),
        ("miller_copy_err_pct", "max", cases("miller_copy_err_pct_{case}", case=COPY_CASES)),
    ],
    "assist_sweep": [
        ("assist_err_pct_fast",   "max", cases("assist_err_pct_fast_{half}", half=("pos", "neg"))),
        ("assist_err_pct_slow",   "max", cases("assist_err_pct_slow_{half}", half=("pos", "neg"))),
        ("assist_err_pct",        "max", cases("assist_err_pct_{speed}_{half}", speed=SPEEDS,
                                               half=("pos", "neg"))),
        ("miller_legs_pct_fast",  "max", cases("miller_legs_pct_fast_{half}", half=("pos", "neg"))),
        ("miller_legs_pct_slow",  "max", cases("miller_legs_pct_slow_{half}", half=("pos", "neg"))),
    ],
    "gm_loop": [
        ("x_dev_mv", "absmax",    cases("x{side}_op_{speed}_{level}_mv", side="pn", speed=SPEEDS,
                                        level=("zero", "full"))),
        ("x_op_ok",  "within:50", cases("x{side}_op_{speed}_{level}_mv", side="pn", speed=SPEEDS,
                                        level=("zero", "full"))),
    ],
    "integ1_loop": [
        ("x1_op_ok",       "within:50", cases("x1{side}_op_{speed}_mv", side="pn", speed=SPEEDS)),
        ("vin_fs_err_pct", "max",       cases("vin_err_{speed}_pct", speed=SPEEDS)),
    ],
    "noise": [
        ("x1_op_ok",       "within:50", cases("x1{side}_op_{speed}_mv", side="pn", speed=SPEEDS)),
        ("vin_fs_err_pct", "max",       cases("vin_err_{speed}_pct", speed=SPEEDS)),
    ],
    "integ2_loop": [
        ("y2_op_ok", "within:50", cases("y2{side}_op_{speed}_mv", side="pn", speed=SPEEDS)),
    ],
    "integ2_map": [
        ("y2_op_ok", "within:50", cases("y2{side}_op_{speed}_mv", side="pn", speed=SPEEDS)),
    ],
    "startup": [
        ("op_match_err_pct", "max", ["ibias_op_err_pct", "iref_op_err_pct"]),
    ],
    "dac_op": [
        ("servo_headroom_mv", "min",    cases("servo_{rail}_room_mv_{state}", rail=("vss", "vdd"),
                                              state=STATES)),
        ("dac_cell_err_pct",  "max",    cases("main_{leg}_err_pct_{state}", leg=("p", "na", "nb"),
                                              state=STATES)),
        ("dac_copy_err_pct",  "max",    cases("copy_{leg}_err_pct_{state}", leg=("p", "na", "nb"),
                                              state=STATES)),
        ("x1_op_mv",          "absmax", cases("x1{side}_op_mv_{state}", side="pn", state=STATES)),
        ("vin_fs_err_pct",    "max",    cases("vin_err_pct_{state}", state=STATES)),
    ],
}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def echoed(text):
    """Every `name = value` line as name: text of the value, in order."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def case_values(found, names):
    values = []
    for name in names:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise DataError(f"{name}: {'missing' if not texts else 'printed more than once'}")
        try:
            value = float(texts[0])
        except ValueError:
            raise DataError(f"{name}: garbled value {texts[0]!r}") from None
        if not math.isfinite(value):
            raise DataError(f"{name}: not a finite number")
        values.append(value)
    return values


def worst(values, kind):
    if not values:
        raise DataError("no cases")
    if kind == "max":
        return max(values)
    if kind == "min":
        return min(values)
    if kind == "absmax":
        return max(abs(value) for value in values)
    if kind.startswith("within:"):
        bound = float(kind.partition(":")[2])
        return 1 if all(abs(value) <= bound for value in values) else 0
    raise ValueError(f"unknown kind {kind}")


def figures(bench, text):
    """(figure, value) for each rule of the bench, and the errors of the
    rules that could not be judged."""
    found = echoed(text)
    results, errors = [], []
    for figure, kind, names in RULES[bench]:
        try:
            results.append((figure, worst(case_values(found, names), kind)))
        except DataError as error:
            errors.append(f"{figure}: {error}")
    return results, errors


def report(bench, folder):
    """Prints the bench's worst cases; returns 0, or 1 when any is missing."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        print(f"worst: {path}: missing", file=sys.stderr)
        return 1
    results, errors = figures(bench, path.read_text(errors="replace"))
    for figure, value in results:
        print(f"{figure} = {value:.6g}")
    for error in errors:
        print(f"worst: {bench}: {error}", file=sys.stderr)
    return 1 if errors else 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(RULES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    status = report(args.bench, args.dir)
    if op_report(args.dir):
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
