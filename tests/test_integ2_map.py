# ==============================================================================
# test_integ2_map.py    integ2's realised coefficients against the mapping
# ==============================================================================

import math

import numpy as np
import pytest

import integ2_map_report as report
import ntf_map
from spicedata import DataError

VALUES = report.mapped_values()
A2, B = VALUES["a2"], VALUES["b"]
REF_C = ntf_map.mim_value(report.REF_SIDE, report.REF_SIDE)


def mapped_response(frequency, period, rc=1.0):
    """y2/x1 of the mapping, -(a2 / sT + b), with a2 at an RC spread."""
    return -(A2 / rc / (2j * math.pi * frequency * period) + B)


def network_response(frequency, slow, rc=1.0, lag=0.0):
    num, den = ntf_map.integ2_response(ntf_map.integ2_network(VALUES, slow, rc))
    s = 2j * math.pi * frequency
    return -np.polyval(num, s) / np.polyval(den, s) / (1 + s * lag)


def log_text(response, rc=1.0, swap=False, skip=()):
    """run.log lines as integ2_map.sp echoes them, for a response(f, speed)."""
    lines = [f"r2_ohm = {ntf_map.R_2 * rc:.9g}", f"c_ref_farad = {REF_C:.9g}"]
    for speed, period in report.PERIODS.items():
        bands = {"low": 1 / (128 * period), "high": 1 / (8 * period)}
        if swap:
            bands = {"low": bands["high"], "high": bands["low"]}
        for band, frequency in bands.items():
            value = response(frequency, speed)
            lines += [f"f_{speed}_{band}_hz = {frequency:.9g}",
                      f"h_re_{speed}_{band} = {value.real:.9g}",
                      f"h_im_{speed}_{band} = {value.imag:.9g}"]
    return "\n".join(line for line in lines if line.split()[0] not in skip)


def figures(text):
    return dict(report.figures(text))


def test_the_mapping_itself_reads_one():
    found = figures(log_text(lambda f, speed: mapped_response(f, report.PERIODS[speed])))
    for speed in ("fast", "slow"):
        assert found[f"int_{speed}"] == pytest.approx(1, abs=1e-6)
        assert found[f"prop_{speed}"] == pytest.approx(1, abs=1e-6)
    assert found["lag_fast_pct"] == pytest.approx(0, abs=1e-6)


def test_fast_network_is_the_mapping():
    for frequency in (1e3, 16e3, 256e3, 1e6):
        built = network_response(frequency, False)
        assert built == pytest.approx(mapped_response(frequency, ntf_map.T_FAST), rel=1e-9)


def test_twice_the_response_reads_two():
    found = figures(log_text(lambda f, speed: 2 * mapped_response(f, report.PERIODS[speed])))
    assert found["int_fast"] == pytest.approx(2, abs=1e-6)
    assert found["prop_slow"] == pytest.approx(2, abs=1e-6)


def test_corner_rc_is_taken_out_of_the_integrating_coefficient():
    text = log_text(lambda f, speed: mapped_response(f, report.PERIODS[speed], 1.24), rc=1.24)
    found = figures(text)
    assert found["corner_rc"] == pytest.approx(1.24, rel=1e-6)
    assert found["int_fast"] == pytest.approx(1, abs=1e-6)
    assert found["prop_fast"] == pytest.approx(1, abs=1e-6)


def test_lag_is_read_back_and_lowers_b():
    text = log_text(lambda f, speed: network_response(f, speed == "slow",
                                                      lag=0.1 * report.PERIODS[speed]))
    found = figures(text)
    assert found["lag_fast_pct"] == pytest.approx(10, abs=1e-4)
    assert found["lag_slow_pct"] == pytest.approx(10, abs=1e-4)
    # (1 - (a2 / b) 0.1) / (1 + (0.1 pi / 4)^2)
    assert found["prop_fast"] == pytest.approx(0.9608, abs=1e-3)


def test_a_lead_without_its_feed_forward_reads_low():
    values = dict(VALUES, c2=VALUES["c_total"], feed=0.0, r_z=B * ntf_map.R_2,
                  lead=ntf_map.mim_value(12.5, 12.5))
    num, den = ntf_map.integ2_response(ntf_map.integ2_network(values, False))

    def response(frequency, speed):
        s = 2j * math.pi * frequency
        return -np.polyval(num, s) / np.polyval(den, s)

    found = figures(log_text(response))
    assert found["prop_fast"] < 0.7
    assert found["int_fast"] == pytest.approx(VALUES["c_total"] / (VALUES["c_total"] + values["lead"]),
                                              rel=1e-2)


def test_a_non_inverting_response_fails():
    with pytest.raises(DataError):
        figures(log_text(lambda f, speed: -mapped_response(f, report.PERIODS[speed])))


def test_swapped_frequencies_fail():
    with pytest.raises(DataError, match="expected fclk"):
        figures(log_text(lambda f, speed: mapped_response(f, report.PERIODS[speed]), swap=True))


@pytest.mark.parametrize("name", ["r2_ohm", "h_im_fast_low", "f_slow_high_hz", "h_re_slow_high"])
def test_a_missing_value_fails(name):
    with pytest.raises(DataError, match=name):
        figures(log_text(lambda f, speed: mapped_response(f, report.PERIODS[speed]), skip=(name,)))


def test_a_garbled_or_repeated_value_fails():
    text = log_text(lambda f, speed: mapped_response(f, report.PERIODS[speed]))
    with pytest.raises(DataError, match="garbled"):
        figures(text.replace("c_ref_farad = ", "c_ref_farad = x"))
    with pytest.raises(DataError, match="more than once"):
        figures(text + "\nh_re_fast_high = -0.5")
    with pytest.raises(DataError):
        figures(text.replace(f"r2_ohm = {ntf_map.R_2:.9g}", "r2_ohm = -1"))
