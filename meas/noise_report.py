#!/usr/bin/env python3
# ==============================================================================
# noise_report.py    input noise of the first integrator per band
# ==============================================================================
"""Reads noise_fast.txt and noise_slow.txt (wrdata of inoise_spectrum)
from the run folder and prints the integrated input noise in uVrms, then
the worst operating-point cases and the fallbacks of run.log. An estimate
from .noise: ngspice has no periodic noise analysis."""

import argparse
import os
import sys
from pathlib import Path

from noise import integrated_rms
from oplog import report as op_report
from spicedata import DataError, read_real
from worst import report as worst_report

BANDS = {"fast": 8e3, "slow": 1e3}
LOW = 10.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    status = 0
    for speed, edge in BANDS.items():
        try:
            frequency, (density,) = read_real(Path(args.dir) / f"noise_{speed}.txt", 1)
            value = integrated_rms(frequency, density, LOW, edge)
        except DataError as error:
            print(f"noise_report: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"vn_{speed}_uv = {value * 1e6:.3f}")
    if worst_report("noise", args.dir):
        status = 1
    if op_report(args.dir):
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
