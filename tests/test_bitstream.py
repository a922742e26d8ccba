# ==============================================================================
# test_bitstream.py    bit sampling and triangle-weighted mean
# ==============================================================================

import numpy as np
import pytest

from bitstream import sample_bits, segment_means, triangle_mean, triangle_weights
from dc_report import report
from spicedata import DataError

VDD = 1.8
PERIOD = 488.28125e-9


def clock_and_dout(bits, period=PERIOD, delay=0.05):
    """Clock low first; dout changes `delay` periods after each rising edge."""
    points = []
    for k, bit in enumerate(bits):
        start = k * period
        level = VDD if bit > 0 else 0.0
        previous = VDD if k and bits[k - 1] > 0 else 0.0
        for share, clock, data in ((0.0, 0.0, previous), (0.24, 0.0, previous),
                                   (0.26, VDD, previous), ((0.25 + delay), VDD, previous),
                                   (0.25 + delay + 0.01, VDD, level), (0.74, VDD, level),
                                   (0.76, 0.0, level), (0.99, 0.0, level)):
            points.append((start + share * period, clock, data))
    table = np.array(points)
    return table[:, 0], table[:, 1], table[:, 2]


def first_order_stream(level, count):
    """First-order modulator bits whose mean is `level`."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else -1
        state += level - bit
        bits.append(bit)
    return bits


def test_weights_are_a_triangle():
    weights = triangle_weights(256)
    assert weights[0] == 1 and weights[127] == 128 and weights[128] == 128 and weights[-1] == 1
    assert weights.sum() == 128 * 129


def test_mean_of_known_patterns():
    assert triangle_mean([1] * 256) == 1.0
    assert triangle_mean([-1] * 256) == -1.0
    assert triangle_mean([1, 1, 1, -1] * 64) == pytest.approx(0.5, abs=2e-3)
    assert triangle_mean([-1, 1, -1, 1, -1, 1, -1, -1, 1, -1] * 26) == pytest.approx(-0.2, abs=5e-3)


def test_triangle_weighting_differs_from_plain_mean():
    bits = [1] * 128 + [-1] * 128
    assert triangle_mean(bits) == pytest.approx(0.0)
    bits = [1] * 64 + [-1] * 192
    plain = np.mean(bits)
    assert plain == -0.5
    assert triangle_mean(bits) == pytest.approx(-1 + 2 * (64 * 65 / 2) / (128 * 129), abs=1e-12)


def test_samples_at_falling_edge_not_rising():
    bits = [1, -1, 1, 1, -1, -1, 1, -1]
    time, clock, dout = clock_and_dout(bits)
    assert list(sample_bits(time, clock, dout, VDD)) == bits


def test_inverted_clock_shifts_the_stream():
    bits = [1, -1, -1, 1, 1, 1, -1, 1]
    time, clock, dout = clock_and_dout(bits)
    sampled = sample_bits(time, VDD - clock, dout, VDD)
    assert list(sampled) != bits


def test_repeated_time_points_are_accepted():
    bits = [1, -1, 1, 1, -1]
    time, clock, dout = clock_and_dout(bits)
    time = np.insert(time, 7, time[7])
    clock = np.insert(clock, 7, clock[7])
    dout = np.insert(dout, 7, dout[7])
    assert list(sample_bits(time, clock, dout, VDD)) == bits


def test_decreasing_time_fails():
    time, clock, dout = clock_and_dout([1, -1, 1])
    time[5], time[6] = time[6], time[5]
    with pytest.raises(DataError):
        sample_bits(time, clock, dout, VDD)


def test_unresolved_bit_fails():
    time, clock, dout = clock_and_dout([1, -1, 1, -1])
    dout = np.where((time > 1.7 * PERIOD) & (time < 1.8 * PERIOD), VDD / 2, dout)
    with pytest.raises(DataError):
        sample_bits(time, clock, dout, VDD)


def test_segments_take_the_settled_bits():
    bits = [-1] * 4 + [1, 1, 1, -1] * 2 + [1] * 4 + [-1, -1, -1, 1] * 2
    means = segment_means(np.array(bits), 2, 4, 8)
    assert means[0] > 0.3 and means[1] < -0.3
    with pytest.raises(DataError):
        segment_means(np.array(bits[:-1]), 2, 4, 8)


def test_report_reads_the_data_file(tmp_path):
    pattern = [-1] * 64 + first_order_stream(0.5, 256) + [1] * 64 + first_order_stream(-0.3, 256)
    time, clock, dout = clock_and_dout(pattern)
    table = np.column_stack([time, clock, time, dout])
    np.savetxt(tmp_path / "dout.txt", table)
    lines = dict(line.split(" = ") for line in report(tmp_path, [0.5, -0.3], VDD, 64, 256))
    assert float(lines["err_p50_pct"]) < 0.2
    assert float(lines["err_m30_pct"]) < 0.2
    assert float(lines["mean_m30"]) == pytest.approx(-0.3, abs=2e-3)


def test_report_fails_on_missing_or_garbled_data(tmp_path):
    with pytest.raises(DataError):
        report(tmp_path, [0.5], VDD, 64, 256)
    (tmp_path / "dout.txt").write_text("1e-9 0.0 1e-9 garbage\n")
    with pytest.raises(DataError):
        report(tmp_path, [0.5], VDD, 64, 256)
