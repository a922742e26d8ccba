# ==============================================================================
# loop_run.py    whole-loop decks, ngspice runs and their figures
# ==============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))

from dc_report import cpu_seconds, level_name, report  # noqa: E402
from spicedata import DataError  # noqa: E402

# ------------------------------------------------------------------------------
# Speeds and run length
# ------------------------------------------------------------------------------

SPEEDS = {
    "fast": {"tclk": 488.28125e-9, "slowsel": 0, "tmax": 9.7e-9},
    "slow": {"tclk": 3.90625e-6, "slowsel": 1, "tmax": 78e-9},
}

# From the defined start x1 and y2 stay inside the range of their steady
# orbit from the first clock (tt fast and ss_cold slow, 80-clock runs); 12
# clocks are kept, the settling seen after an input step.
SETTLE = 12
BITS = 256

DECK = """CTDSM2 whole loop, {speed} speed, level {level:+.2f} FS
.include {header}
.include {netlist}
.include {root}/cells/ctdsm.spice
.param tclk    = {tclk:.9g}
.param slowsel = {slowsel}
.param lev1    = {level}
.param lev2    = {level2}
.param tstep   = {tstep:.9g}
.include {root}/benches/loop_bench.inc
{options}
.control
set num_threads=1
save clk dout vdd_src vsup#branch
tran {tmax:.4g} {tstop:.9g} 0 {tmax:.4g}
let supply = -v(vdd_src)*vsup#branch
meas tran power_w avg supply from={tsettle:.9g} to={tend:.9g}
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"
wrdata dout.txt v(clk) v(dout)
rusage time
.endc
.end
"""


def write_deck(folder, speed, level, header, netlist, settle=SETTLE, bits=BITS,
               level2=None, step_clock=None, options=""):
    """One whole-loop deck in `folder`. The input steps from `level` to
    `level2` at clock `step_clock` when both are given."""
    timing = SPEEDS[speed]
    tclk = timing["tclk"]
    clocks = settle + bits
    if level2 is None:
        level2, step_clock = level, clocks + 1
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(DECK.format(
        speed=speed, level=level, level2=level2, header=header, netlist=netlist, root=ROOT,
        tclk=tclk, slowsel=timing["slowsel"], tstep=step_clock * tclk, options=options,
        tmax=timing["tmax"], tstop=(clocks + 0.3) * tclk,
        tsettle=settle * tclk, tend=clocks * tclk))
    return folder


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder):
    """ngspice in batch mode in `folder`; its output goes to run.log."""
    with open(Path(folder) / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    return result.returncode


def simulate_all(folders, jobs):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(simulate, folders))


def power_uw(folder):
    """The power line that the deck echoes into run.log."""
    value = None
    for line in (Path(folder) / "run.log").read_text(errors="replace").splitlines():
        found = re.match(r"\s*power_uw\s*=\s*(\S+)\s*$", line)
        if found:
            try:
                value = float(found.group(1))
            except ValueError:
                raise DataError(f"{folder}: garbled power line: {line.strip()}") from None
    if value is None or not value > 0:
        raise DataError(f"{folder}: no power figure in run.log")
    return value


def level_figures(folder, level, vdd, settle=SETTLE, bits=BITS):
    """Mean, error in % of FS, power and CPU seconds a clock of one run."""
    values = dict(line.split(" = ") for line in report(folder, [level], vdd, settle, bits))
    name = level_name(level)
    return {
        "mean": float(values[f"mean_{name}"]),
        "err_pct": float(values[f"err_{name}_pct"]),
        "power_uw": power_uw(folder),
        "cpu_s_per_clock": cpu_seconds(Path(folder) / "run.log") / (settle + bits),
    }


def collect(runs, codes, vdd, label):
    """Figures of each (level, folder, key) run whose ngspice run ended
    cleanly, as (key, level, figure); the others are reported on stderr.
    Returns the list and whether every run gave its figures."""
    results, complete_set = [], True
    for (level, folder, key), code in zip(runs, codes):
        try:
            if code != 0:
                raise DataError(f"ngspice failed in {folder}")
            results.append((key, level, level_figures(folder, level, vdd)))
        except DataError as error:
            print(f"{label}: {error}", file=sys.stderr)
            complete_set = False
    return results, complete_set


def signoff_arguments(parser):
    """The run folder, header, netlist and supply that signoff sets."""
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))


def complete(args):
    return bool(args.dir and args.header and args.netlist and args.vdd > 0)
