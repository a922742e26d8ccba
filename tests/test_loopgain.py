# ==============================================================================
# test_loopgain.py    double injection against a known loop
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from loop_report import main as loop_main
from loopgain import loop_gain, phase_margins, worst_margin
from spicedata import DataError

FREQUENCY = np.logspace(1, 9, 801)
CASES = Path(__file__).parent / "cases"


def injections(g, z_out, z_load):
    """Node voltages and branch currents of a Norton amplifier
    (i = -g v_b - v_a / z_out) driving z_load, for both injections."""
    vb = np.ones_like(z_out)
    va = -z_out * vb * (1 / z_load + g)
    i_total = 1.0
    v = i_total / (1 / z_out + 1 / z_load + g)
    ia = -g * v - v / z_out
    ib = v / z_load
    return va, vb, ia, ib


def two_pole_loop(dc_gain=1e4, pole1=1e3, pole2=1e7):
    s = 2j * np.pi * FREQUENCY
    g = 1e-4 * dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    z_out = 2e4 + 0 * s
    z_load = 1 / (1 / 2e4 + s * 1e-13)
    truth = g * z_out * z_load / (z_out + z_load)
    return g, z_out, z_load, truth


def test_double_injection_recovers_the_return_ratio():
    g, z_out, z_load, truth = two_pole_loop()
    gain = loop_gain(*injections(g, z_out, z_load))
    assert np.allclose(gain, truth, rtol=1e-9)


def test_single_voltage_injection_is_not_the_loop_gain():
    g, z_out, z_load, truth = two_pole_loop()
    va, vb, _, _ = injections(g, z_out, z_load)
    assert not np.allclose(-va / vb, truth, rtol=0.1)


def test_margin_of_a_two_pole_loop():
    pole1, pole2, dc = 1e2, 1e6, 1e4
    s = 2j * np.pi * FREQUENCY
    gain = dc / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    crossing, margin = worst_margin(FREQUENCY, gain)
    magnitude = np.abs(dc / ((1 + 1j * crossing / pole1) * (1 + 1j * crossing / pole2)))
    expected = 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))
    assert magnitude == pytest.approx(1, abs=0.02)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 45 < margin < 60


def stepped_loop(first_phase, second_phase):
    """|T| steps 10, 0.5, 2, 0.5: two downward crossings with the given
    phases (degrees of lag)."""
    magnitude = np.select([FREQUENCY < 1e4, FREQUENCY < 1e5, FREQUENCY < 1e6], [10.0, 0.5, 2.0], 0.5)
    lag = np.where(FREQUENCY < 3e4, first_phase, second_phase)
    return magnitude * np.exp(-1j * np.radians(lag))


def test_worst_of_two_crossings_in_both_orders():
    assert len(phase_margins(FREQUENCY, stepped_loop(120, 150))) == 2
    assert worst_margin(FREQUENCY, stepped_loop(120, 150))[1] == pytest.approx(30, abs=1)
    assert worst_margin(FREQUENCY, stepped_loop(150, 120))[1] == pytest.approx(30, abs=1)
    assert worst_margin(FREQUENCY, stepped_loop(150, 120))[0] < 3e4


def test_positive_feedback_reads_as_zero_margin():
    gain = -10.0 / (1 + 1j * FREQUENCY / 1e3)
    assert worst_margin(FREQUENCY, gain)[1] < 5


def test_loop_with_a_zero_at_dc_counts_the_downward_crossing():
    s = 2j * np.pi * FREQUENCY
    gain = (s / (2 * np.pi * 10)) * 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e5))
                                           * (1 + s / (2 * np.pi * 3e6)))
    margins = phase_margins(FREQUENCY, gain)
    assert len(margins) == 1
    crossing, margin = margins[0]
    expected = 90 - np.degrees(np.arctan(crossing / 100) + np.arctan(crossing / 1e5) + np.arctan(crossing / 3e6))
    assert margin == pytest.approx(180 + expected, abs=0.5)


def test_no_crossing_fails():
    with pytest.raises(DataError):
        phase_margins(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))


def test_report_missing_and_garbled(tmp_path, capsys):
    assert loop_main(["loop_dm_fast.txt=pm_dm_fast_deg", "--dir", str(tmp_path)]) == 1
    (tmp_path / "loop_x.txt").write_text("1 2 3\n")
    assert loop_main(["loop_x.txt=pm_deg", "--dir", str(tmp_path)]) == 1
    assert "pm_deg =" not in capsys.readouterr().out


def test_report_reads_wrdata_columns(tmp_path, capsys):
    g, z_out, z_load, truth = two_pole_loop()
    columns = [FREQUENCY]
    for value in injections(g, z_out, z_load):
        columns += [FREQUENCY, value.real, value.imag]
    table = np.column_stack(columns[:1] + columns[2:4] + columns[4:])
    np.savetxt(tmp_path / "loop_servo.txt", table)
    shutil.copy(CASES / "op_stepping.log", tmp_path / "run.log")
    assert loop_main(["loop_servo.txt=pm_deg", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(worst_margin(FREQUENCY, truth)[1], abs=0.5)
    assert printed["op_fallbacks"] == "0"
    assert printed["op_steppings"] == "3"


def test_report_without_run_log_fails(tmp_path):
    g, z_out, z_load, _ = two_pole_loop()
    columns = [FREQUENCY]
    for value in injections(g, z_out, z_load):
        columns += [value.real, value.imag]
    np.savetxt(tmp_path / "loop_servo.txt", np.column_stack(columns))
    assert loop_main(["loop_servo.txt=pm_deg", "--dir", str(tmp_path)]) == 1


def test_report_judges_the_bench_operating_points(tmp_path, capsys):
    g, z_out, z_load, _ = two_pole_loop()
    columns = [FREQUENCY]
    for value in injections(g, z_out, z_load):
        columns += [FREQUENCY, value.real, value.imag]
    np.savetxt(tmp_path / "loop_dm_fast.txt", np.column_stack(columns[:1] + columns[2:4] + columns[4:]))
    lines = ["y2p_op_fast_mv = 3", "y2n_op_fast_mv = -2", "y2p_op_slow_mv = 60.5", "y2n_op_slow_mv = 1"]
    (tmp_path / "run.log").write_text((CASES / "op_direct.log").read_text() + "\n".join(lines) + "\n")
    arguments = ["loop_dm_fast.txt=pm_dm_fast_deg", "--dir", str(tmp_path)]
    assert loop_main(arguments + ["--bench", "integ2_loop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["y2_op_ok"] == "0" and printed["op_fallbacks"] == "0"

    # the same log lacks every case of integ1_loop
    assert loop_main(arguments + ["--bench", "integ1_loop"]) == 1
    assert "x1_op_ok" not in capsys.readouterr().out
