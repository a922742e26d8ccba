#!/usr/bin/env python3
# ==============================================================================
# loop_options.py    whole-loop error control against a tight reference
# ==============================================================================
"""Runs the whole loop for 40 clocks in each speed twice, with the error
control of the loop benches and with the tight reference TIGHT, and
prints how many bits differ. The input steps from a large level to a
small one halfway, so that both kinds of decision are met."""

import argparse
import sys
from pathlib import Path

from loop_run import DataError, complete, signoff_arguments, simulate_all, write_deck
from dc_report import cpu_seconds
from bitstream import sample_bits
from spicedata import read_real

CLOCKS = 40
LARGE, SMALL = 0.7, -0.05
TIGHT = ".option trtol=0.05 chgtol=1e-16"


def bits_of(folder, vdd):
    time, (clock, dout) = read_real(Path(folder) / "dout.txt", 2)
    return sample_bits(time, clock, dout, vdd)


def differences(bits, reference):
    """Bits that differ, counting any missing or extra bit as different."""
    common = min(len(bits), len(reference))
    return int((bits[:common] != reference[:common]).sum()) + abs(len(bits) - len(reference))


def compare_runs(run, reference, vdd, clocks=CLOCKS):
    """Bits of `run` that differ from those of `reference`; the reference
    must hold every clock."""
    run, reference = Path(run), Path(reference)
    if run.resolve() == reference.resolve():
        raise DataError(f"{run}: compared with itself")
    reference_bits = bits_of(reference, vdd)
    if len(reference_bits) < clocks:
        raise DataError(f"{reference}: {len(reference_bits)} bits, expected {clocks}")
    return differences(bits_of(run, vdd), reference_bits), len(reference_bits)


def main(argv=None, simulate=simulate_all):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_arguments(parser)
    args = parser.parse_args(argv)
    if not complete(args):
        print("loop_options: needs the run folder, header, netlist and supply", file=sys.stderr)
        return 2

    runs = []
    for speed in ("fast", "slow"):
        for kind, options in (("loop", ""), ("tight", TIGHT)):
            folder = write_deck(f"{args.dir}/{speed}_{kind}", speed, LARGE, args.header,
                                args.netlist, settle=0, bits=CLOCKS, level2=SMALL,
                                step_clock=CLOCKS // 2, options=options)
            runs.append((speed, kind, folder))
    # all four at once, so the tight runs do not follow each other
    codes = simulate([folder for _, _, folder in runs], len(runs))
    failed = [str(folder) for (_, _, folder), code in zip(runs, codes) if code != 0]
    if failed:
        print(f"loop_options: ngspice failed in {', '.join(failed)}", file=sys.stderr)
        return 1

    try:
        for speed in ("fast", "slow"):
            loop, tight = (folder for run_speed, _, folder in runs if run_speed == speed)
            count, bits = compare_runs(loop, tight, args.vdd)
            print(f"bit_differences_{speed} = {count}")
            print(f"bits_{speed} = {bits}")
            print(f"cpu_s_per_clock_{speed} = {cpu_seconds(loop / 'run.log') / CLOCKS:.4f}")
            print(f"cpu_ratio_tight_{speed} = "
                  f"{cpu_seconds(tight / 'run.log') / cpu_seconds(loop / 'run.log'):.2f}")
    except DataError as error:
        print(f"loop_options: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
