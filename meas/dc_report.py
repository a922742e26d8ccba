#!/usr/bin/env python3
# ==============================================================================
# dc_report.py    bitstream means, errors and CPU time of a loop run
# ==============================================================================
"""Post-processor of the whole-loop DC benches. Reads dout.txt (wrdata of
the clk pin and dout) and run.log from the run folder and prints the
figures as `name = value` lines."""

import argparse
import os
import re
import sys
from pathlib import Path

from bitstream import error_pct, sample_bits, segment_means
from spicedata import DataError, read_real

SCHEDULES = {
    "fast": [(0.5, "p50"), (-0.3, "m30")],
    "slow": [(0.5, "p50")],
}
SETTLE = 64
BITS = 256


def level_name(level):
    return ("p" if level >= 0 else "m") + "%02d" % round(abs(level) * 100)


def cpu_seconds(log_path):
    match = None
    for line in Path(log_path).read_text(errors="replace").splitlines():
        found = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", line)
        if found:
            match = float(found.group(1))
    if match is None:
        raise DataError(f"{log_path}: no total analysis time")
    return match


def report(folder, levels, vdd, settle=SETTLE, count=BITS, log=True):
    time, (clock, dout) = read_real(Path(folder) / "dout.txt", 2)
    bits = sample_bits(time, clock, dout, vdd)
    means = segment_means(bits, len(levels), settle, count)
    lines = []
    for level, mean in zip(levels, means):
        name = level_name(level)
        lines.append(f"mean_{name} = {mean:.5f}")
        lines.append(f"err_{name}_pct = {error_pct(mean, level):.4f}")
    if log:
        clocks = len(levels) * (settle + count)
        lines.append(f"cpu_s_per_clock = {cpu_seconds(Path(folder) / 'run.log') / clocks:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--speed", choices=sorted(SCHEDULES), required=True)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("dc_report: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2
    levels = [level for level, _ in SCHEDULES[args.speed]]
    try:
        for line in report(args.dir, levels, args.vdd):
            print(line)
    except DataError as error:
        print(f"dc_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
