#!/usr/bin/env python3
# ==============================================================================
# transfer.py    five-level DC staircase of the whole loop
# ==============================================================================
"""Runs the modulator at five DC levels in both speeds, one ngspice
process for each level and speed and at most four at a time, and prints
the worst bitstream-mean error of each speed in % of FS."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))

from dc_report import level_name, report  # noqa: E402
from spicedata import DataError  # noqa: E402

LEVELS = (-0.7, -0.3, 0.0, 0.3, 0.7)
SPEEDS = {
    "fast": {"tclk": 488.28125e-9, "slowsel": 0},
    "slow": {"tclk": 3.90625e-6, "slowsel": 1},
}
SETTLE = 64
BITS = 256
JOBS = 4

DECK = """CTDSM2 transfer bench, {speed} speed, level {level:+.2f} FS
.include {header}
.include {netlist}
.include {root}/cells/ctdsm.spice
.param tclk    = {tclk:.6g}
.param slowsel = {slowsel}
.param lev1    = {level}
.param lev2    = {level}
.param tstep   = 1
.include {root}/benches/loop_bench.inc
.control
set num_threads=1
save clk dout
tran {tstep:.4g} {tstop:.6g} 0 {tmax:.4g}
wrdata dout.txt v(clk) v(dout)
rusage time
.endc
.end
"""


def write_deck(folder, speed, level, header, netlist):
    timing = SPEEDS[speed]
    clocks = SETTLE + BITS
    tclk = timing["tclk"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(DECK.format(
        speed=speed, level=level, header=header, netlist=netlist, root=ROOT,
        tclk=tclk, slowsel=timing["slowsel"], tstep=tclk / 50, tmax=tclk / 50,
        tstop=(clocks + 0.3) * tclk))


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=3600)
    return result.returncode


def worst_error(errors):
    """Largest error and its level, from (level, error) pairs."""
    return max(errors, key=lambda item: item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist and args.vdd > 0):
        print("transfer: needs the run folder, header, netlist and supply", file=sys.stderr)
        return 2

    runs = []
    for speed in SPEEDS:
        for level in LEVELS:
            folder = Path(args.dir) / f"{speed}_{level_name(level)}"
            write_deck(folder, speed, level, args.header, args.netlist)
            runs.append((speed, level, folder))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        codes = list(pool.map(simulate, [folder for _, _, folder in runs]))

    status = 0
    errors = {speed: [] for speed in SPEEDS}
    for (speed, level, folder), code in zip(runs, codes):
        if code != 0:
            print(f"transfer: ngspice failed in {folder}", file=sys.stderr)
            status = 1
            continue
        try:
            lines = report(folder, [level], args.vdd, SETTLE, BITS)
        except DataError as error:
            print(f"transfer: {error}", file=sys.stderr)
            status = 1
            continue
        values = dict(line.split(" = ") for line in lines)
        name = level_name(level)
        mean = float(values[f"mean_{name}"])
        errors[speed].append((level, float(values[f"err_{name}_pct"])))
        print(f"mean_{speed}_{name} = {mean:.5f}")
        print(f"cpu_s_per_clock_{speed}_{name} = {values['cpu_s_per_clock']}")

    for speed, pairs in errors.items():
        if len(pairs) == len(LEVELS):
            level, error = worst_error(pairs)
            print(f"err_{speed}_pct = {error:.4f}")
            print(f"worst_level_{speed} = {level:+.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
