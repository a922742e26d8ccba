#!/usr/bin/env python3
# ==============================================================================
# ntf_map.py    NTF synthesis and NRZ loop mapping to kit sizes
# ==============================================================================
"""Synthesise the second-order NTF, map it to the continuous-time loop
L(s) = A/(sT)^2 + B/(sT) with a delayed NRZ DAC pulse, size integ2's
network around OTA2's phase lead, and write the res_high_po lengths and
cap_mim_m3_1 sizes as .param lines."""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy import signal
from scipy.optimize import brentq

# ------------------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------------------

ORDER = 2
OSR = 128
H_INF = 1.5
T_FAST = 1.0 / 2.048e6
T_SLOW = 1.0 / 256e3
TD_FAST = 20e-9            # retiming delay plus latch and driver
TD_SLOW = 20e-9

R_IN = 500e3
R_2 = 2e6
A1 = 0.5                   # x1 swing
Y2_SCALE = 0.4             # keeps the comparator input small
SLOW_BANK = 8

RC_SPREAD = {"rc_low": 0.78, "nominal": 1.0, "rc_high": 1.24}

# OTA2's phase lead from y2 to its summing node, against the summing node's
# capacitance, fast and slow (integ2_loop). The slow crossover sits near the
# summing-node pole, so the slow bank adds lead.
LEAD = 0.13e-12
LEAD_SLOW = 0.48e-12

# integ2's equivalent first-order lag against its own network, from the
# phase of y2/x1 at fclk/8 that integ2_map gives on the schematic at each
# corner (fast, slow), s
INTEG2_LAG = {
    "tt":      (69.6e-9, 232e-9),
    "ss_cold": (92.7e-9, 323e-9),
    "ff_hot":  (51.9e-9, 161e-9),
}
CORNER_RC = {"tt": 1.0, "ss_cold": 1.24, "ff_hot": 0.78}
TAPS = 8                   # realised loop numerator, from z^0

# ------------------------------------------------------------------------------
# Kit device equations (nominal corner)
# ------------------------------------------------------------------------------

RES_SHEET = 325.0          # res_high_po body, Ohm/sq
RES_HEAD = 345.8312        # head resistance, Ohm um
RES_W = 0.35
RES_GRID = 0.005           # drawn lengths, um
PIECE_MOST = 250.0         # longest piece, um
MIM_CA = 2e-15             # F/um2
MIM_DW = 0.15              # um


def res_weff(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def res_value(width, length):
    weff = res_weff(width)
    return RES_SHEET * (length + 0.247) / weff + RES_HEAD / (weff + 0.1558)


def res_length(width, ohms):
    weff = res_weff(width)
    return (ohms - RES_HEAD / (weff + 0.1558)) * weff / RES_SHEET - 0.247


def res_pieces(width, ohms, multiple=1, most=PIECE_MOST):
    """Fewest equal pieces (a multiple of `multiple`) of at most `most` um
    whose series sum, heads included, is ohms. Returns the count and the
    piece length on the drawing grid."""
    if not res_length(width, ohms / multiple) > 0:
        raise ValueError(f"{ohms} Ohm is less than {multiple} pieces' heads")
    count = multiple * int(np.ceil(res_length(width, ohms) / (most * multiple)))
    while True:
        length = round(res_length(width, ohms / count) / RES_GRID) * RES_GRID
        if length <= most:
            return count, round(length, 3)
        count += multiple


def mim_value(side_w, side_l):
    return MIM_CA * (side_w + MIM_DW) * (side_l + MIM_DW)


def mim_side(farads):
    return np.sqrt(farads / MIM_CA) - MIM_DW


# ------------------------------------------------------------------------------
# NTF synthesis
# ------------------------------------------------------------------------------

def butterworth_ntf(cutoff):
    """Maximally flat high-pass, normalised so that NTF(z = inf) = 1."""
    num, den = signal.butter(ORDER, cutoff, "high")
    return num / num[0], den / den[0]


def synthesise_ntf(h_inf=H_INF):
    """Zeros at DC; cutoff set so that |NTF(-1)| = h_inf."""

    def excess(cutoff):
        num, den = butterworth_ntf(cutoff)
        return np.polyval(num, -1) / np.polyval(den, -1) - h_inf

    return butterworth_ntf(brentq(excess, 1e-3, 0.9))


# ------------------------------------------------------------------------------
# Pulse responses
# ------------------------------------------------------------------------------

def pulse_samples(td, count, lag=0.0):
    """Samples n = 1..count of 1/(sT)^2 and 1/(sT) driven by an NRZ pulse
    of one period starting at td (in periods, 0 <= td < 1), each through
    a first-order lag of `lag` periods."""
    n = np.arange(1, count + 1, dtype=float)
    double = np.where(n <= td, 0.0, np.where(n <= td + 1,
                      (n - td) ** 2 / 2, (n - td) - 0.5))
    single = np.where(n <= td, 0.0, np.where(n <= td + 1, n - td, 1.0))
    if lag <= 0:
        return double, single
    return lagged(double, td, lag, count, True), lagged(single, td, lag, count, False)


def lagged(samples, td, lag, count, double, steps=2000):
    """The pulse response through 1 / (1 + s lag), on a fine grid with the
    exact step of the first-order lag."""
    t = np.linspace(0.0, count, count * steps + 1)
    if double:
        x = np.where(t <= td, 0.0, np.where(t <= td + 1, (t - td) ** 2 / 2, (t - td) - 0.5))
    else:
        x = np.where(t <= td, 0.0, np.where(t <= td + 1, t - td, 1.0))
    decay = np.exp(-(t[1] - t[0]) / lag)
    y = np.zeros_like(x)
    for k in range(1, len(t)):
        y[k] = decay * y[k - 1] + (1 - decay) * 0.5 * (x[k] + x[k - 1])
    return y[steps::steps]


def target_samples(num, den, count):
    """Impulse response of L(z) = den/num - 1, samples n = 1..count."""
    top = np.polysub(den, num)
    response = np.zeros(count + 1)
    impulse = np.zeros(count + 1)
    impulse[0] = 1.0
    for n in range(count + 1):
        acc = sum(top[k] * impulse[n - k] for k in range(len(top)) if n - k >= 0)
        acc -= sum(num[k] * response[n - k] for k in range(1, len(num)) if n - k >= 0)
        response[n] = acc / num[0]
    return response[1:]


def fit_coefficients(num, den, td, count=16, lag=0.0):
    """Least-squares A and B of the delayed NRZ loop against L(z)."""
    target = target_samples(num, den, count)
    double, single = pulse_samples(td, count, lag)
    basis = np.column_stack([double, single])
    (a_coef, b_coef), *_ = np.linalg.lstsq(basis, target, rcond=None)
    return a_coef, b_coef


def loop_numerator(samples, taps=6):
    """Numerator of L(z) over (1 - z^-1)^2, from z^0, of pulse samples
    n = 1, 2, ..."""
    return np.convolve(np.concatenate([[0.0], samples]), [1.0, -2.0, 1.0])[:taps]


def realised_loop(a_coef, b_coef, td, taps=6, lag=0.0):
    """Numerator of the realised L(z) over (1 - z^-1)^2, from z^0."""
    double, single = pulse_samples(td, taps + 4, lag)
    return loop_numerator(a_coef * double + b_coef * single, taps)


def ntf_of(loop_num):
    base = np.zeros(len(loop_num))
    base[:3] = [1.0, -2.0, 1.0]
    return base, base + loop_num


def realised_ntf(a_coef, b_coef, td, lag=0.0):
    return ntf_of(realised_loop(a_coef, b_coef, td, lag=lag))


def out_of_band_gain(num, den, points=4096):
    z = np.exp(1j * np.linspace(0, np.pi, points))
    return np.max(np.abs(np.polyval(num[::-1], 1 / z) / np.polyval(den[::-1], 1 / z)))


# ------------------------------------------------------------------------------
# Ideal single-bit simulation
# ------------------------------------------------------------------------------

def simulate(loop_num, amplitude, points, cycles):
    """Single-bit loop with y (1 - z^-1)^2 = N(z) (u - v)."""
    n = np.arange(points)
    u = amplitude * np.sin(2 * np.pi * cycles * n / points)
    v = np.zeros(points)
    e = np.zeros(points)
    y1 = y2 = 0.0
    taps = len(loop_num)
    for k in range(points):
        acc = 2 * y1 - y2
        for j in range(1, taps):
            if k - j >= 0:
                acc += loop_num[j] * e[k - j]
        v[k] = 1.0 if acc >= 0 else -1.0
        e[k] = u[k] - v[k]
        y2, y1 = y1, acc
    return v


def sqnr_db(bits, cycles, osr=OSR):
    points = len(bits)
    window = np.hanning(points)
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    band = points // (2 * osr)
    signal = spectrum[cycles - 2:cycles + 3].sum()
    noise = spectrum[3:band + 1].sum() - signal
    return 10 * np.log10(signal / noise)


def peak_sqnr(loop_num, points=1 << 16):
    cycles = 37                  # prime, well inside the band
    best = -np.inf
    for level_db in (-12, -9, -6, -4.5, -3, -2, -1.5):
        bits = simulate(loop_num, 10 ** (level_db / 20), points, cycles)
        best = max(best, sqnr_db(bits, cycles))
    return best


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def component_values(a_coef, b_coef):
    """Element values of both integrators. OTA2's lead across integ2's feedback
    takes its part of C2, which R_z makes up, and puts a pole R_z C2 C_l /
    (C2 + C_l) into the proportional path. The feed-forward capacitor across
    R2, b C_l, places the matching zero, so y2/x1 = -(a2/sT + b) exactly in
    fast speed. In slow speed the added C2 units make up the larger lead, so
    a2 holds, but the feed-forward is not scaled with that lead, because a
    larger one loads x1 and raised OTA1's change charge in slow speed by half.
    The slow loop as built is therefore close to the mapping, not exact, and
    main() prints it."""
    a2 = a_coef * Y2_SCALE / A1
    b = b_coef * Y2_SCALE / A1
    c1 = T_FAST / (A1 * R_IN)
    c_total = T_FAST / (a2 * R_2)
    c2 = c_total - LEAD
    return {
        "a2": a2, "b": b, "c1": c1, "c_total": c_total,
        "c2": c2,
        "c2_added": c_total - (LEAD_SLOW - LEAD) / (SLOW_BANK - 1),
        "lead": LEAD,
        "lead_added": LEAD_SLOW - LEAD,
        "feed": b * LEAD,
        "r_z": b * R_2 * c_total / c2,
    }


# ------------------------------------------------------------------------------
# integ2 as built
# ------------------------------------------------------------------------------

def integ2_network(values, slow=False, scale=1.0):
    """R2, R_z, C2, lead and feed-forward of one speed, with every
    capacitor scaled by an RC spread."""
    c2 = values["c2"] + (SLOW_BANK - 1) * values["c2_added"] * slow
    lead = values["lead"] + values["lead_added"] * slow
    return {"r2": R_2, "r_z": values["r_z"], "c2": c2 * scale,
            "lead": lead * scale, "feed": values["feed"] * scale}


def integ2_response(network):
    """y2/x1 of the network with an ideal amplifier, as -(num/den) in s:
    (1 + s R_z C2)(1 + s R2 C_ff) / (s R2 (C2 + C_l + s R_z C2 C_l))."""
    r2, r_z, c2 = network["r2"], network["r_z"], network["c2"]
    lead, feed = network["lead"], network["feed"]
    num = np.polymul([r_z * c2, 1.0], [r2 * feed, 1.0])
    den = [r2 * r_z * c2 * lead, r2 * (c2 + lead), 0.0]
    return num, den


def network_samples(values, slow, scale, td, count, lag=0.0, steps=2000):
    """Samples n = 1..count of the loop as built, divided by the y2 scale
    so that it compares with A/(sT)^2 + B/(sT), for an NRZ pulse of one
    period from td: integ1 as a1/(sT), integ2 as its network, and a
    first-order lag of `lag` periods for OTA2."""
    period = T_SLOW if slow else T_FAST
    a1 = period / (R_IN * values["c1"] * (SLOW_BANK if slow else 1) * scale)
    num, den = integ2_response(integ2_network(values, slow, scale))
    # normalised frequency p = s T
    num = np.asarray(num) / period ** np.arange(len(num) - 1, -1, -1)
    den = np.asarray(den) / period ** np.arange(len(den) - 1, -1, -1)
    num = np.polymul(num, [a1 / Y2_SCALE])
    den = np.polymul(np.polymul(den, [1.0, 0.0]), [lag, 1.0])
    t = np.linspace(0.0, count, count * steps + 1)
    pulse = ((t >= td) & (t < td + 1)).astype(float)
    _, response, _ = signal.lsim((num, den), pulse, t, interp=False)
    return response[steps::steps]


# DAC degenerations as fractions of the one-piece R_in length (at the R_in
# width; the DAC draws them twice as wide and twice as long), and the OTA's
# resistors as one-piece lengths at 0.35 um
DAC_FRACTIONS = {
    "dac_main_pdeg_l": 0.444,
    "dac_main_ndeg_l": 0.889,
    "dac_copy_pdeg_l": 0.111,
    "dac_copy_ndeg_l": 0.4,
    "dac_copy_pvds_l": 0.15,
}
OTA_LENGTHS = {"ota_deg": 250.0, "ota_zero": 90.0, "ota_sense": 3700.0}
MILLER_SCALE = 0.23


def resistor_values(values):
    """(width, value, multiple) of every resistor in pieces. A drawn string
    ends on the side where it starts, so its count is even (a multiple of 4
    for the sense string, which is drawn in two rows). R2 and R_z are not
    drawn."""
    rin_l = float("%.5g" % res_length(RES_W, R_IN))
    frac = DAC_FRACTIONS
    return {
        "rin":          (RES_W, R_IN, 2),
        "r2":           (RES_W, R_2, 1),
        "rz":           (RES_W, values["r_z"], 1),
        "dac_main_p":   (0.7, res_value(0.7, 2 * frac["dac_main_pdeg_l"] * rin_l), 2),
        "dac_main_n":   (0.7, res_value(0.7, 2 * frac["dac_main_ndeg_l"] * rin_l), 2),
        "dac_copy_p":   (0.7, res_value(0.7, 2 * frac["dac_copy_pdeg_l"] * rin_l), 2),
        "dac_copy_n":   (0.7, res_value(0.7, 2 * frac["dac_copy_ndeg_l"] * rin_l), 2),
        "dac_cascode":  (RES_W, res_value(RES_W, 2 * (frac["dac_copy_pdeg_l"]
                                                       + frac["dac_copy_pvds_l"]) * rin_l), 2),
        "dac_miller_p": (RES_W, res_value(RES_W, frac["dac_copy_pdeg_l"] * rin_l / MILLER_SCALE), 2),
        "dac_miller_n": (RES_W, res_value(RES_W, frac["dac_copy_ndeg_l"] * rin_l / MILLER_SCALE), 2),
        "ota_deg":      (RES_W, res_value(RES_W, OTA_LENGTHS["ota_deg"]), 2),
        "ota_zero":     (RES_W, res_value(RES_W, OTA_LENGTHS["ota_zero"]), 2),
        "ota_sense":    (RES_W, res_value(RES_W, OTA_LENGTHS["ota_sense"]), 4),
    }


def param_lines(values):
    sizes = {
        "rin": (RES_W, res_length(RES_W, R_IN)),
        "r2": (RES_W, res_length(RES_W, R_2)),
        "rz": (RES_W, res_length(RES_W, values["r_z"])),
        "c1": (mim_side(values["c1"]),) * 2,
        "c2": (mim_side(values["c2"]),) * 2,
        "c2a": (mim_side(values["c2_added"]),) * 2,
        "lead": (mim_side(values["lead"]),) * 2,
        "leada": (mim_side(values["lead_added"]),) * 2,
        "feed": (mim_side(values["feed"]),) * 2,
    }
    lines = []
    for name, (width, length) in sizes.items():
        lines.append(f".param {name + '_w':<8s}= {width:<9.5g}{name + '_l':<8s}= {length:.5g}")
    lines.append("* DAC degenerations, one piece at the R_in width")
    rin_l = float("%.5g" % sizes["rin"][1])
    for name, fraction in DAC_FRACTIONS.items():
        lines.append(f".param {name:<16s}= {fraction * rin_l:.5g}")
    return lines


def piece_lines(values):
    """Width, count and length of the pieces, and a subcircuit res_NAME of
    the pieces in series for each resistor."""
    lines = []
    resistors = resistor_values(values)
    pad = max(len(name) for name in resistors)
    for name, (width, ohms, multiple) in resistors.items():
        count, length = res_pieces(width, ohms, multiple)
        lines.append(f".param {name + '_pw':<{pad + 3}s} = {width:<6.4g}"
                     f"{name + '_pieces':<{pad + 7}s} = {count:<4d}"
                     f"{name + '_piece_l':<{pad + 8}s} = {length:.3f}")
    lines.append("")
    for name, (width, ohms, multiple) in resistor_values(values).items():
        count, _ = res_pieces(width, ohms, multiple)
        nets = ["r0"] + [f"n{index}" for index in range(1, count)] + ["r1"]
        lines.append(f".subckt res_{name} r0 r1 b")
        for index in range(count):
            lines.append(f"xr{index + 1:<3d}{nets[index]:<4s}{nets[index + 1]:<4s}b  "
                         f"sky130_fd_pr__res_high_po w={{{name}_pw}} l={{{name}_piece_l}}")
        lines.append(f".ends res_{name}")
        lines.append("")
    return lines


def write_values(path, values, a_coef, b_coef):
    banner = "* " + "=" * 78
    text = [
        banner,
        "* loop_values.spice    loop coefficients as kit device sizes",
        banner,
        "* Generated by loop/ntf_map.py from A = %.4f, B = %.4f; do not edit." % (a_coef, b_coef),
        "* C1 and C2 are the fast-speed units; slow adds seven more, of c1 and c2a.",
        "* lead and feed sit across integ2's feedback and R2; slow adds leada.",
        *param_lines(values),
        "",
        "* " + "-" * 78,
        "* Resistors in pieces",
        "* " + "-" * 78,
        "* Every piece has its own heads (about 0.96 kOhm at 0.35 um and 0.52 kOhm",
        "* at 0.7 um), so the pieces are sized for the one-piece value and drawn",
        "* exactly as written here.",
        *piece_lines(values),
    ]
    Path(path).write_text("\n".join(text))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="cells/loop_values.spice")
    parser.add_argument("--td-fast", type=float, default=TD_FAST)
    parser.add_argument("--td-slow", type=float, default=TD_SLOW)
    parser.add_argument("--points", type=int, default=1 << 16)
    parser.add_argument("--no-sqnr", action="store_true")
    args = parser.parse_args(argv)

    num, den = synthesise_ntf()
    print("NTF(z) = (1 - z^-1)^2 / (1 %+.4f z^-1 %+.4f z^-2)" % (den[1], den[2]))
    print("out-of-band gain %.3f" % out_of_band_gain(num, den))
    a0, b0 = fit_coefficients(num, den, 0.0)
    print("zero delay:        A = %.4f  B = %.4f" % (a0, b0))

    td_fast = args.td_fast / T_FAST
    a_coef, b_coef = fit_coefficients(num, den, td_fast)
    print("fitted at td = %.1f %% of T: A = %.4f  B = %.4f" % (100 * td_fast, a_coef, b_coef))

    # A fit that takes integ2's lag at tt in gives no better loop at the
    # corners (fast, 2^16 points, each corner's RC and lag: peak SQNR -0.6 dB
    # at tt, -0.7 dB at ss_cold and +0.1 dB at ff_hot), so the sizes stay
    # those of the fit without it and the lag is shown below.
    lag_fast = INTEG2_LAG["tt"][0] / T_FAST
    a_lag, b_lag = fit_coefficients(num, den, td_fast, lag=lag_fast)
    print("fitted with integ2's lag of %.1f %% of T (tt, fast): A = %.4f  B = %.4f, not used"
          % (100 * lag_fast, a_lag, b_lag))

    values = component_values(a_coef, b_coef)
    print("a1 = %.3f  a2 = %.4f  b = %.4f  C1 = %.3f pF  R_z = %.4g Ohm"
          % (A1, values["a2"], values["b"], values["c1"] * 1e12, values["r_z"]))
    print("C2 = %.3f pF (%.3f pF with its lead)  lead %.3f pF (slow %.3f pF)  feed-forward %.4f pF"
          % (values["c2"] * 1e12, values["c_total"] * 1e12, LEAD * 1e12, LEAD_SLOW * 1e12,
             values["feed"] * 1e12))

    # The loop as built, with each corner's integ2 lag over the whole RC
    # spread, the corner's own RC marked
    for corner, lags in INTEG2_LAG.items():
        for speed, td_s, period, lag_s in (("fast", args.td_fast, T_FAST, lags[0]),
                                           ("slow", args.td_slow, T_SLOW, lags[1])):
            td, lag = td_s / period, lag_s / period
            for label, scale in RC_SPREAD.items():
                samples = network_samples(values, speed == "slow", scale, td, TAPS + 4, lag)
                loop_num = loop_numerator(samples, TAPS)
                base, full = ntf_of(loop_num)
                gain = out_of_band_gain(base, full)
                own = "*" if scale == CORNER_RC[corner] else " "
                line = "%-7s %s lag %4.1f %% %-8s RC x%.2f%s NTF den %s  |NTF|max %.3f" % (
                    corner, speed, 100 * lag, label, scale, own,
                    np.array2string(full[:4], precision=4), gain)
                if not args.no_sqnr:
                    line += "  peak SQNR %.1f dB" % peak_sqnr(loop_num, args.points)
                print(line)

    write_values(args.out, values, a_coef, b_coef)
    print("wrote", args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
