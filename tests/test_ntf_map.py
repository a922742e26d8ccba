# ==============================================================================
# test_ntf_map.py    NTF synthesis, loop mapping and kit sizing
# ==============================================================================

import numpy as np
import pytest

import ntf_map


def test_ntf_is_maximally_flat_with_gain_1p5():
    num, den = ntf_map.synthesise_ntf()
    assert np.allclose(num, [1, -2, 1])
    assert den[1] == pytest.approx(-1.2190, abs=1e-4)
    assert den[2] == pytest.approx(0.4477, abs=1e-4)
    assert ntf_map.out_of_band_gain(num, den) == pytest.approx(1.5, abs=1e-3)


def test_zero_delay_coefficients_have_the_closed_form():
    num, den = ntf_map.synthesise_ntf()
    a_coef, b_coef = ntf_map.fit_coefficients(num, den, 0.0)
    assert 0.5 * a_coef + b_coef == pytest.approx(den[1] + 2, abs=1e-9)
    assert 0.5 * a_coef - b_coef == pytest.approx(den[2] - 1, abs=1e-9)


def test_realised_ntf_at_zero_delay_is_the_target():
    num, den = ntf_map.synthesise_ntf()
    a_coef, b_coef = ntf_map.fit_coefficients(num, den, 0.0)
    _, realised = ntf_map.realised_ntf(a_coef, b_coef, 0.0)
    assert np.allclose(realised[:3], den, atol=1e-9)
    assert np.allclose(realised[3:], 0, atol=1e-9)


def test_delay_moves_the_fit():
    num, den = ntf_map.synthesise_ntf()
    a0, b0 = ntf_map.fit_coefficients(num, den, 0.0)
    a1, b1 = ntf_map.fit_coefficients(num, den, 0.1)
    assert b1 > b0


def test_kit_sizes_invert():
    length = ntf_map.res_length(0.35, 500e3)
    assert ntf_map.res_value(0.35, length) == pytest.approx(500e3, rel=1e-9)
    assert 480 < length < 520
    side = ntf_map.mim_side(1.953e-12)
    assert ntf_map.mim_value(side, side) == pytest.approx(1.953e-12, rel=1e-9)


def test_ideal_loop_reaches_high_sqnr():
    num, den = ntf_map.synthesise_ntf()
    a_coef, b_coef = ntf_map.fit_coefficients(num, den, 0.04)
    loop = ntf_map.realised_loop(a_coef, b_coef, 0.04)
    assert ntf_map.peak_sqnr(loop, points=1 << 14) > 75


def test_lag_delays_the_ramp_by_its_time_constant():
    double, single = ntf_map.pulse_samples(0.04, 6)
    lag_double, lag_single = ntf_map.pulse_samples(0.04, 6, lag=0.1)
    assert lag_double[2:] == pytest.approx(double[2:] - 0.1, abs=1e-3)
    assert lag_single[2:] == pytest.approx(single[2:], abs=1e-3)
    assert lag_single[0] == pytest.approx(0.96 - 0.1 * (1 - np.exp(-9.6)), abs=1e-3)


def test_pieces_sum_to_the_value_heads_included():
    # 500 kOhm at 0.35 um: 501.1 um in one piece, so four pieces (even) of
    # (125 kOhm - 717.6 Ohm of head) * 0.32615 um / 325 Ohm - 0.247 um
    count, length = ntf_map.res_pieces(0.35, 500e3, multiple=2)
    assert count == 4
    assert length == pytest.approx(124.475, abs=1e-9)
    assert count * ntf_map.res_value(0.35, length) == pytest.approx(500e3, rel=2e-5)
    # one piece of the summed length would read four heads low
    assert ntf_map.res_value(0.35, count * length) < 500e3 - 2800


def test_piece_count_respects_the_longest_piece_and_the_multiple():
    count, length = ntf_map.res_pieces(0.35, 2e6)
    assert (count, length) == (9, pytest.approx(222.045, abs=1e-9))
    count, length = ntf_map.res_pieces(0.35, 2e6, multiple=4)
    assert count == 12 and length <= 250
    count, length = ntf_map.res_pieces(0.7, 100e3, multiple=2)
    assert count == 2 and 100 < length < 110
    assert length == pytest.approx(round(length / 0.005) * 0.005, abs=1e-9)


def test_every_drawn_string_has_an_even_count():
    num, den = ntf_map.synthesise_ntf()
    a_coef, b_coef = ntf_map.fit_coefficients(num, den, ntf_map.TD_FAST / ntf_map.T_FAST)
    values = ntf_map.component_values(a_coef, b_coef)
    for name, (width, ohms, multiple) in ntf_map.resistor_values(values).items():
        count, length = ntf_map.res_pieces(width, ohms, multiple)
        assert count % multiple == 0 and length <= 250, name
        if name not in ("r2", "rz"):
            assert count % 2 == 0, name


def test_a_value_below_the_heads_fails():
    with pytest.raises(ValueError):
        ntf_map.res_pieces(0.35, 1500.0, multiple=2)
    with pytest.raises(ValueError):
        ntf_map.res_pieces(0.35, -500e3)


def mapped_values():
    num, den = ntf_map.synthesise_ntf()
    a_coef, b_coef = ntf_map.fit_coefficients(num, den, ntf_map.TD_FAST / ntf_map.T_FAST)
    return a_coef, b_coef, ntf_map.component_values(a_coef, b_coef)


def test_fast_network_realises_the_mapping_exactly():
    _, _, values = mapped_values()
    num, den = ntf_map.integ2_response(ntf_map.integ2_network(values, slow=False))
    for frequency in (100.0, 16e3, 256e3, 2e6):
        s = 2j * np.pi * frequency
        built = np.polyval(num, s) / np.polyval(den, s)
        mapped = values["a2"] / (s * ntf_map.T_FAST) + values["b"]
        assert built == pytest.approx(mapped, rel=1e-9)


def test_slow_network_keeps_a2_and_the_bank_ratio():
    _, _, values = mapped_values()
    fast = ntf_map.integ2_network(values, slow=False)
    slow = ntf_map.integ2_network(values, slow=True)
    assert slow["c2"] + slow["lead"] == pytest.approx(8 * (fast["c2"] + fast["lead"]), rel=1e-12)
    assert slow["lead"] == pytest.approx(ntf_map.LEAD_SLOW, rel=1e-12)
    num, den = ntf_map.integ2_response(slow)
    s = 2j * np.pi * 1.0
    assert (np.polyval(num, s) / np.polyval(den, s) * s * ntf_map.T_SLOW).real == pytest.approx(
        values["a2"], rel=1e-4)


def test_network_samples_are_the_pulse_samples_of_a_and_b():
    a_coef, b_coef, values = mapped_values()
    td = ntf_map.TD_FAST / ntf_map.T_FAST
    double, single = ntf_map.pulse_samples(td, 8)
    built = ntf_map.network_samples(values, False, 1.0, td, 8)
    assert built == pytest.approx(a_coef * double + b_coef * single, abs=2e-3)
    lagged = ntf_map.network_samples(values, False, 1.0, td, 8, lag=0.1)
    double, single = ntf_map.pulse_samples(td, 8, lag=0.1)
    assert lagged == pytest.approx(a_coef * double + b_coef * single, abs=2e-3)


def test_rc_spread_scales_a_and_b():
    a_coef, b_coef, values = mapped_values()
    td = ntf_map.TD_FAST / ntf_map.T_FAST
    double, single = ntf_map.pulse_samples(td, 8)
    built = ntf_map.network_samples(values, False, 1.24, td, 8)
    assert built == pytest.approx(a_coef / 1.24 ** 2 * double + b_coef / 1.24 * single, abs=2e-3)


def test_a_lead_without_feed_forward_breaks_the_ntf():
    _, _, values = mapped_values()
    td = ntf_map.TD_FAST / ntf_map.T_FAST
    built = ntf_map.loop_numerator(ntf_map.network_samples(values, False, 1.0, td, 12), 8)
    assert ntf_map.out_of_band_gain(*ntf_map.ntf_of(built)) == pytest.approx(1.53, abs=0.01)
    bare = dict(values, c2=values["c_total"], feed=0.0, r_z=values["b"] * ntf_map.R_2,
                lead=ntf_map.mim_value(12.5, 12.5))
    broken = ntf_map.loop_numerator(ntf_map.network_samples(bare, False, 1.0, td, 12), 8)
    assert ntf_map.out_of_band_gain(*ntf_map.ntf_of(broken)) > 2.5
