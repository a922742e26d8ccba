# ==============================================================================
# bitstream.py    bits at the falling clock edge and their mean
# ==============================================================================

import numpy as np

from spicedata import DataError


def falling_edges(time, clock, threshold):
    """Times where the clock crosses the threshold downwards."""
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_bits(time, clock, dout, vdd):
    """+-1 for each falling clock edge; a level between 10 and 90 % of
    vdd at the edge is an unresolved bit and an error."""
    step = np.diff(time)
    if np.any(step < 0):
        raise DataError("time decreases")

    # ngspice repeats a time point where it cuts a step; keep the last one
    last = np.append(step > 0, True)
    time, clock, dout = time[last], clock[last], dout[last]
    edges = falling_edges(time, clock, vdd / 2)
    levels = np.interp(edges, time, dout)
    unresolved = (levels > 0.1 * vdd) & (levels < 0.9 * vdd)
    if np.any(unresolved):
        first = edges[np.argmax(unresolved)]
        raise DataError(f"dout unresolved at the falling edge at {first * 1e6:.3f} us")
    return np.where(levels >= 0.5 * vdd, 1.0, -1.0)


def triangle_weights(count):
    k = np.arange(count)
    return np.minimum(k + 1, count - k).astype(float)


def triangle_mean(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0 or not np.all(np.abs(bits) == 1):
        raise DataError("bits must be a non-empty sequence of +-1")
    weights = triangle_weights(bits.size)
    return float(np.dot(weights, bits) / weights.sum())


def segment_means(bits, segments, settle, count):
    """Triangle means of the last `count` bits of each segment of
    settle + count clocks."""
    length = settle + count
    if len(bits) < segments * length:
        raise DataError(f"{len(bits)} bits, expected {segments * length}")
    return [triangle_mean(bits[k * length + settle:(k + 1) * length]) for k in range(segments)]


def error_pct(mean, level):
    return 100.0 * abs(mean - level)
