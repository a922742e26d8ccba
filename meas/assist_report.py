#!/usr/bin/env python3
# ==============================================================================
# assist_report.py    OTA1 share of the C1 current and change charge
# ==============================================================================
"""Post-processor of the assist bench. Reads assist_fast.txt and
assist_slow.txt (wrdata of the vectors in COLUMNS) and run.log from the run
folder and prints the figures as `name = value` lines."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from spicedata import DataError, read_real

COLUMNS = ["clk", "dp", "i_o1p", "i_o1n", "i_rin", "i_rz", "i_cunit",
           "inp", "inn", "x1p", "x1n", "sp", "sn", "d1", "mp", "d2", "mn", "tail"]
SPEEDS = {"fast": (488.28125e-9, 1), "slow": (3.90625e-6, 8)}
SETTLE = 12
RAMP = 1e4
LEAD = 10e-9


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def load(path):
    time, values = read_real(path, len(COLUMNS))
    step = np.diff(time)
    if np.any(step < 0):
        raise DataError(f"{path}: time decreases")

    # ngspice repeats a time point where it cuts a step; keep the last one
    keep = np.append(step > 0, True)
    return time[keep], {name: value[keep] for name, value in zip(COLUMNS, values)}


def element_values(wave, units):
    """R_in, the Miller resistor and C1 from the bench's copies."""
    rin = 1.0 / abs(np.median(wave["i_rin"]))
    rz = 1.0 / abs(np.median(wave["i_rz"]))
    c1 = units * np.median(wave["i_cunit"]) / RAMP
    if not (1e5 < rin < 2e6 and 1e4 < rz < 1e6 and 1e-13 < c1 < 1e-10):
        raise DataError(f"element values out of range: R_in {rin:.4g}, R_z {rz:.4g}, C1 {c1:.4g}")
    return rin, rz, c1


def stage_current(wave, rz):
    """Differential current of OTA1's output stage: what leaves o1 for x1
    plus what it sends back through the Miller capacitor."""
    side_p = wave["i_o1p"] - (wave["d1"] - wave["mp"]) / rz
    side_n = wave["i_o1n"] - (wave["d2"] - wave["mn"]) / rz
    return (side_p - side_n) / 2


def c1_current(time, wave, c1):
    across = (wave["x1p"] - wave["sp"]) - (wave["x1n"] - wave["sn"])
    return c1 * np.gradient(across, time) / 2


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def rms(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise DataError("too few points in the measured span")
    return float(np.sqrt(np.trapezoid(signal[inside] ** 2, time[inside]) / (time[inside][-1] - time[inside][0])))


def crossings(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        return float(np.interp((start + stop) / 2, time, signal))
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settled_trend(time, signal, start, stop):
    """Straight line fitted over a window, since x1 and the currents that
    follow it still ramp after the edge has settled."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        level = window_mean(time, signal, start, stop)
        return lambda at: np.full_like(at, level)
    slope, offset = np.polyfit(time[inside] - start, signal[inside], 1)
    return lambda at: offset + slope * (at - start)


def change_charge(time, current, edges, width):
    """Charge and peak of the current around each edge, against the trend
    that it settles to in the next window of the same width."""
    charges, peaks = [], []
    for edge in edges:
        start, stop = edge - LEAD, edge + width
        if start < time[0] or stop + width > time[-1]:
            continue
        trend = settled_trend(time, current, stop, stop + width)
        inside = (time >= start) & (time <= stop)
        excess = current[inside] - trend(time[inside])
        charges.append(float(np.trapezoid(excess, time[inside])))
        peaks.append(float(np.max(np.abs(excess))))
    if not charges:
        raise DataError("no decision change in the measured span")
    worst = int(np.argmax(np.abs(charges)))
    return charges[worst], max(peaks), len(charges)


def step_at_edges(time, signal, edges, width):
    steps = [np.interp(edge + width, time, signal) - np.interp(edge - LEAD, time, signal)
             for edge in edges if edge - LEAD >= time[0] and edge + width <= time[-1]]
    if not steps:
        raise DataError("no decision change in the measured span")
    return float(np.max(np.abs(steps)))


def peak_excursion(time, first, second, start):
    """Largest |first - second| from `start` on, signed as found."""
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise DataError("too few points in the measured span")
    difference = (first - second)[after]
    return float(difference[np.argmax(np.abs(difference))])


def speed_figures(path, speed, vdd):
    period, units = SPEEDS[speed]
    time, wave = load(path)
    rin, rz, c1 = element_values(wave, units)
    start, stop = SETTLE * period, time[-1]
    if stop - start < 8 * period:
        raise DataError(f"{path}: run ends at {stop * 1e6:.3f} us, too short")

    stage = stage_current(wave, rz)
    through_c1 = c1_current(time, wave, c1)
    stage_rms = rms(time, stage, start, stop)
    c1_rms = rms(time, through_c1, start, stop)
    if c1_rms <= 0:
        raise DataError(f"{path}: no current through C1")

    width = period / 8
    edges = crossings(time, wave["dp"], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    charge, peak, count = change_charge(time, stage, edges, width)
    to_x1 = (wave["i_o1p"] - wave["i_o1n"]) / 2
    x1_charge, _, _ = change_charge(time, to_x1, edges, width)
    tail_step = step_at_edges(time, wave["tail"], edges, width)
    excursion = peak_excursion(time, wave["sp"], wave["sn"], start)
    x1_dm = (wave["x1p"] - wave["x1n"])[time >= start]
    vcm = (wave["inp"] + wave["inn"]) / 2
    x1_side = np.maximum(np.abs(wave["x1p"] - vcm), np.abs(wave["x1n"] - vcm))[time >= start]

    return [
        (f"ota1_share_{speed}", stage_rms / c1_rms, "%.4f"),
        (f"ota1_rms_{speed}_na", stage_rms * 1e9, "%.1f"),
        (f"c1_rms_{speed}_na", c1_rms * 1e9, "%.1f"),
        (f"change_charge_{speed}_fc", abs(charge) * 1e15, "%.3f"),
        (f"change_peak_{speed}_ua", peak * 1e6, "%.4f"),
        (f"x1_change_charge_{speed}_fc", abs(x1_charge) * 1e15, "%.3f"),
        (f"changes_{speed}", count, "%d"),
        (f"copy_tail_step_{speed}_mv", tail_step * 1e3, "%.1f"),
        (f"x1_dm_peak_{speed}_mv", float(np.max(np.abs(x1_dm))) * 1e3, "%.1f"),
        (f"x1_side_peak_{speed}_mv", float(np.max(x1_side)) * 1e3, "%.1f"),
        (f"sum_excursion_{speed}_mv", abs(excursion) * 1e3, "%.2f"),
        (f"sum_excursion_signed_{speed}_mv", excursion * 1e3, "%.2f"),
        (f"rin_{speed}_kohm", rin / 1e3, "%.2f"),
    ]


def cpu_per_clock(log_path, clocks):
    """CPU seconds per clock of each transient, in the order run."""
    times = [float(value) for value in re.findall(
        r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", Path(log_path).read_text(errors="replace"))]
    if len(times) != len(clocks):
        raise DataError(f"{log_path}: {len(times)} analysis times, expected {len(clocks)}")
    return [seconds / count for seconds, count in zip(times, clocks)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--clocks", type=int, default=44)
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("assist_report: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2

    status = 0
    for speed in SPEEDS:
        try:
            figures = speed_figures(Path(args.dir) / f"assist_{speed}.txt", speed, args.vdd)
        except DataError as error:
            print(f"assist_report: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value, form in figures:
            print(f"{name} = {form % value}")
    try:
        fast, slow = cpu_per_clock(Path(args.dir) / "run.log", [args.clocks, args.clocks])
        print(f"cpu_s_per_clock_fast = {fast:.3f}")
        print(f"cpu_s_per_clock_slow = {slow:.3f}")
    except (DataError, OSError) as error:
        print(f"assist_report: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
