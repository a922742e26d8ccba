#!/usr/bin/env python3
# ==============================================================================
# dc.py    whole-loop DC accuracy and power at the specified levels
# ==============================================================================
"""Runs the modulator at each DC level of a speed, one ngspice run a level
from the defined start, and prints each level's error in % of FS, the
power and the CPU seconds a clock."""

import argparse
import sys

from loop_run import (collect, complete, level_name, signoff_arguments, simulate_all,
                      write_deck)

SCHEDULES = {
    "fast": (0.5, -0.3),
    "slow": (0.5,),
}


def main(argv=None, simulate=simulate_all):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--speed", choices=sorted(SCHEDULES), required=True)
    signoff_arguments(parser)
    args = parser.parse_args(argv)
    if not complete(args):
        print("dc: needs the run folder, header, netlist and supply", file=sys.stderr)
        return 2

    levels = SCHEDULES[args.speed]
    folders = [write_deck(f"{args.dir}/{level_name(level)}", args.speed, level,
                          args.header, args.netlist) for level in levels]
    # one process, the levels in turn: signoff already keeps every core busy
    codes = simulate(folders, 1)

    runs = [(level, folder, level_name(level)) for level, folder in zip(levels, folders)]
    results, complete_set = collect(runs, codes, args.vdd, "dc")
    for name, level, figure in results:
        print(f"mean_{name} = {figure['mean']:.5f}")
        print(f"err_{name}_pct = {figure['err_pct']:.4f}")
        print(f"off_{name}_pct = {100.0 * (figure['mean'] - level):.4f}")
        print(f"power_{name}_uw = {figure['power_uw']:.3f}")
        print(f"cpu_s_per_clock_{name} = {figure['cpu_s_per_clock']:.4f}")

    if not complete_set:
        return 1
    print(f"power_uw = {max(figure['power_uw'] for _, _, figure in results):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
