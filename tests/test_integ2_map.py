# ==============================================================================
# test_integ2_map.py    integ2's realised coefficients against the mapping
# ==============================================================================

import math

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


def test_a_non_inverting_response_reads_minus_one():
    found = figures(log_text(lambda f, speed: -mapped_response(f, report.PERIODS[speed])))
    assert found["prop_fast"] == pytest.approx(-1, abs=1e-6)
    assert found["int_slow"] == pytest.approx(-1, abs=1e-6)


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
