#!/usr/bin/env python3
# ==============================================================================
# transfer.py    five-level DC staircase of the whole loop
# ==============================================================================
"""Runs the modulator at five DC levels in both speeds, one ngspice
process for each level and speed from the defined start, and prints the
worst bitstream-mean error of each speed in % of FS."""

import argparse
import sys

from loop_run import (SPEEDS, collect, complete, level_name, signoff_arguments,
                      simulate_all, write_deck)

LEVELS = (-0.7, -0.3, 0.0, 0.3, 0.7)


def worst_error(errors):
    """Largest error and its level, from (level, error) pairs."""
    return max(errors, key=lambda item: item[1])


def main(argv=None, simulate=simulate_all):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_arguments(parser)
    parser.add_argument("--jobs", type=int, help="ngspice runs at once, default all")
    args = parser.parse_args(argv)
    if not complete(args):
        print("transfer: needs the run folder, header, netlist and supply", file=sys.stderr)
        return 2

    runs = []
    for speed in SPEEDS:
        for level in LEVELS:
            folder = write_deck(f"{args.dir}/{speed}_{level_name(level)}", speed, level,
                                args.header, args.netlist)
            runs.append((speed, level, folder))
    # All at once. In rounds of five, signoff dispatched the staircase after
    # every DC job and its second round ended the run alone on a few cores.
    codes = simulate([folder for _, _, folder in runs], args.jobs or len(runs))

    results, complete_set = collect([(level, folder, speed) for speed, level, folder in runs],
                                    codes, args.vdd, "transfer")
    errors = {speed: [] for speed in SPEEDS}
    for speed, level, figure in results:
        name = level_name(level)
        errors[speed].append((level, figure["err_pct"]))
        print(f"mean_{speed}_{name} = {figure['mean']:.5f}")
        print(f"cpu_s_per_clock_{speed}_{name} = {figure['cpu_s_per_clock']:.4f}")

    for speed, pairs in errors.items():
        if len(pairs) == len(LEVELS):
            level, error = worst_error(pairs)
            print(f"err_{speed}_pct = {error:.4f}")
            print(f"worst_level_{speed} = {level:+.2f}")
    return 0 if complete_set else 1


if __name__ == "__main__":
    sys.exit(main())
