#!/usr/bin/env python3
# ==============================================================================
# integ2_map_report.py    integ2's realised coefficients against the mapping
# ==============================================================================
"""Reads the figures that integ2_map.sp echoes into run.log and prints, for
each speed, integ2's integrating coefficient at fclk/128 and proportional
coefficient at fclk/8 over the mapping's a2 and b, and its equivalent lag
against its own network at fclk/8, then the operating-point figures of
run.log. integ2 inverts, so y2/x1 = -(a2 / sT + b)."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))

import numpy as np  # noqa: E402

import ntf_map  # noqa: E402
from oplog import report as op_report  # noqa: E402
from spicedata import DataError  # noqa: E402
from worst import case_values, echoed, report as worst_report  # noqa: E402

PERIODS = {"fast": ntf_map.T_FAST, "slow": ntf_map.T_SLOW}
LOW_DIVIDER = 128
HIGH_DIVIDER = 8
REF_SIDE = 25.0            # bench MIM reference unit, um


def mapped_values():
    """Element values of the mapping, as loop_values.spice is sized."""
    num, den = ntf_map.synthesise_ntf()
    a_coef, b_coef = ntf_map.fit_coefficients(num, den, ntf_map.TD_FAST / ntf_map.T_FAST)
    return ntf_map.component_values(a_coef, b_coef)


def corner_rc(r2_ohm, c_ref_farad):
    """This corner's R2 C over the nominal of the mapping's equations."""
    if r2_ohm <= 0 or c_ref_farad <= 0:
        raise DataError("reference R2 or C is not positive")
    return (r2_ohm / ntf_map.R_2) * (c_ref_farad / ntf_map.mim_value(REF_SIDE, REF_SIDE))


def check_frequency(name, frequency, period, divider):
    expected = 1.0 / (divider * period)
    if abs(frequency / expected - 1) > 1e-3:
        raise DataError(f"{name}: {frequency:.6g} Hz, expected fclk/{divider} = {expected:.6g} Hz")


def network_lag(response, frequency, speed, rc, values):
    """Equivalent first-order lag, s, of the measured y2/x1 against the
    network as built at this corner with an ideal amplifier, from the phase
    alone. A phase lead gives a negative lag; a phase beyond 90 degrees is
    a wrong sign or a broken loop and fails."""
    num, den = ntf_map.integ2_response(ntf_map.integ2_network(values, speed == "slow", rc))
    s = 2j * math.pi * frequency
    ideal = -np.polyval(num, s) / np.polyval(den, s)
    phase = -np.angle(response / ideal)
    if abs(phase) >= math.pi / 2:
        raise DataError(f"{speed}: phase {math.degrees(phase):.1f} deg against the network")
    return math.tan(phase) / (2 * math.pi * frequency)


def coefficients(found, speed, rc, values):
    """(integrating, proportional, lag) of one speed, the first two over the
    mapping's a2 and b, the lag in periods."""
    period = PERIODS[speed]
    f_low, h_im_low, f_high, h_re_high, h_im_high = case_values(found, [
        f"f_{speed}_low_hz", f"h_im_{speed}_low", f"f_{speed}_high_hz", f"h_re_{speed}_high",
        f"h_im_{speed}_high"])
    check_frequency(f"f_{speed}_low_hz", f_low, period, LOW_DIVIDER)
    check_frequency(f"f_{speed}_high_hz", f_high, period, HIGH_DIVIDER)
    integrating = h_im_low * 2 * math.pi * f_low * period
    proportional = -h_re_high
    lag = network_lag(complex(h_re_high, h_im_high), f_high, speed, rc, values)
    return integrating * rc / values["a2"], proportional / values["b"], lag / period


def figures(text):
    """(name, value) of every figure; raises DataError on a missing,
    repeated, garbled or inconsistent case."""
    found = echoed(text)
    values = mapped_values()
    r2_ohm, c_ref_farad = case_values(found, ["r2_ohm", "c_ref_farad"])
    rc = corner_rc(r2_ohm, c_ref_farad)
    results = [("corner_rc", rc)]
    for speed in PERIODS:
        integrating, proportional, lag = coefficients(found, speed, rc, values)
        results += [(f"int_{speed}", integrating), (f"prop_{speed}", proportional),
                    (f"lag_{speed}_pct", 100 * lag)]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    status = 0
    path = Path(args.dir) / "run.log"
    try:
        if not path.is_file():
            raise DataError(f"{path}: missing")
        for name, value in figures(path.read_text(errors="replace")):
            print(f"{name} = {value:.5g}")
    except DataError as error:
        print(f"integ2_map_report: {error}", file=sys.stderr)
        status = 1
    if worst_report("integ2_map", args.dir):
        status = 1
    if op_report(args.dir):
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
