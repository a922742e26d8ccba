# ==============================================================================
# loopgain.py    loop gain by double injection and phase margin
# ==============================================================================

import numpy as np

from spicedata import DataError


def loop_gain(va, vb, ia, ib):
    """Loop gain from the two injections at one break.

    Voltage injection: va on the amplifier side, vb on the network side,
    vb = va + v_inj. Current injection: ia flows from the amplifier to the
    break, ib from the break into the network, ib = ia + i_inj."""
    tv = -va / vb
    ti = -ia / ib
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margins(frequency, gain):
    """Phase margin at every downward unity crossing, in degrees.

    The loop gain may start below one (an integrator's capacitor blocks DC),
    so only downward crossings count. Each crossing's phase is taken on the
    branch (-360, 0], so positive feedback reads as a negative margin."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise DataError("frequency must increase over at least three points")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for k in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        x0, x1 = np.log10(frequency[k]), np.log10(frequency[k + 1])
        m0, m1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
        share = m0 / (m0 - m1)
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((10 ** (x0 + share * (x1 - x0)), 180.0 + crossing_phase % 360.0 - 360.0))
    if not margins:
        raise DataError("no downward unity-gain crossing in the sweep")
    return margins


def worst_margin(frequency, gain):
    """Lowest phase margin over all crossings, with its frequency."""
    return min(phase_margins(frequency, gain), key=lambda item: item[1])
