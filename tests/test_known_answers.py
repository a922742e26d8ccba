# ==============================================================================
# test_known_answers.py    exact figures of errors, schedules and margins
# ==============================================================================

import re

import numpy as np
import pytest

import dc
import transfer
from bitstream import error_pct
from dc_report import report
from loop_run import BITS, SETTLE
from loopgain import worst_margin
from test_bitstream import VDD, clock_and_dout, first_order_stream

# ------------------------------------------------------------------------------
# Error in % of FS
# ------------------------------------------------------------------------------


def test_error_is_one_percent_of_full_scale_per_hundredth():
    assert error_pct(0.49, 0.5) == pytest.approx(1.0, abs=1e-9)
    assert error_pct(-0.31, -0.3) == pytest.approx(1.0, abs=1e-9)
    assert error_pct(0.3, -0.3) == pytest.approx(60.0, abs=1e-9)


def write_run(folder, bits, cpu_seconds=28.0, power="52.5"):
    time, clock, dout = clock_and_dout(bits)
    np.savetxt(folder / "dout.txt", np.column_stack([time, clock, time, dout]))
    (folder / "run.log").write_text(
        f"power_uw = {power}\nTotal analysis time (seconds) = {cpu_seconds}\n")


def test_report_prints_the_exact_error(tmp_path):
    write_run(tmp_path, [-1] * 4 + [1] * 16)
    lines = dict(line.split(" = ") for line in report(tmp_path, [0.5], VDD, 4, 16))
    assert float(lines["mean_p50"]) == 1.0
    assert float(lines["err_p50_pct"]) == pytest.approx(50.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Whole-loop command benches with a stand-in simulator
# ------------------------------------------------------------------------------

def fake_simulator(offset, power=None):
    """Writes, for each deck, a bitstream whose mean is the deck's level
    plus `offset`, as a run of the modulator would, and the power that
    `power` maps the level to (52.5 uW when it is not given)."""
    def simulate(folders, jobs):
        for folder in folders:
            deck = (folder / "run.sp").read_text()
            level = float(re.search(r"^\.param lev1\s*=\s*(\S+)", deck, re.M).group(1))
            watts = power(level) if power else 52.5
            write_run(folder, first_order_stream(level + offset, SETTLE + BITS), power=f"{watts}")
        return [0] * len(folders)
    return simulate


def arguments(tmp_path):
    return ["--dir", str(tmp_path), "--header", "h.spice", "--netlist", "n.spice", "--vdd", str(VDD)]


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_fast_schedule_levels_and_signs(tmp_path, capsys):
    assert dc.main(["--speed", "fast"] + arguments(tmp_path), simulate=fake_simulator(0.0)) == 0
    figures = printed(capsys)
    assert float(figures["mean_p50"]) == pytest.approx(0.5, abs=5e-3)
    assert float(figures["mean_m30"]) == pytest.approx(-0.3, abs=5e-3)
    assert float(figures["err_p50_pct"]) < 0.5 and float(figures["err_m30_pct"]) < 0.5
    assert float(figures["power_uw"]) == pytest.approx(52.5)
    assert float(figures["cpu_s_per_clock_p50"]) == pytest.approx(28.0 / (SETTLE + BITS), abs=1e-4)


def test_slow_schedule_has_one_level(tmp_path, capsys):
    assert dc.main(["--speed", "slow"] + arguments(tmp_path), simulate=fake_simulator(0.0)) == 0
    figures = printed(capsys)
    assert "err_p50_pct" in figures and "err_m30_pct" not in figures
    assert "slowsel = 1" in (tmp_path / "p50" / "run.sp").read_text()


def test_an_offset_stream_reads_as_its_error(tmp_path, capsys):
    assert dc.main(["--speed", "fast"] + arguments(tmp_path), simulate=fake_simulator(-0.02)) == 0
    figures = printed(capsys)
    assert float(figures["err_p50_pct"]) == pytest.approx(2.0, abs=0.4)
    assert float(figures["err_m30_pct"]) == pytest.approx(2.0, abs=0.4)
    assert float(figures["off_p50_pct"]) == pytest.approx(-2.0, abs=0.4)
    assert float(figures["off_m30_pct"]) == pytest.approx(-2.0, abs=0.4)


def test_offset_keeps_its_sign(tmp_path, capsys):
    assert dc.main(["--speed", "fast"] + arguments(tmp_path), simulate=fake_simulator(0.02)) == 0
    figures = printed(capsys)
    assert float(figures["off_p50_pct"]) == pytest.approx(2.0, abs=0.4)
    assert float(figures["off_m30_pct"]) == pytest.approx(2.0, abs=0.4)


@pytest.mark.parametrize("high, low", [(61.25, 47.5), (47.5, 61.25)])
def test_power_is_the_higher_level_in_either_order(tmp_path, capsys, high, low):
    simulate = fake_simulator(0.0, power=lambda level: high if level > 0 else low)
    assert dc.main(["--speed", "fast"] + arguments(tmp_path), simulate=simulate) == 0
    figures = printed(capsys)
    assert float(figures["power_p50_uw"]) == pytest.approx(high)
    assert float(figures["power_m30_uw"]) == pytest.approx(low)
    assert float(figures["power_uw"]) == pytest.approx(max(high, low))


def test_failed_simulation_or_missing_power_fails(tmp_path, capsys):
    def crashed(folders, jobs):
        return [1] * len(folders)
    assert dc.main(["--speed", "fast"] + arguments(tmp_path), simulate=crashed) == 1

    def no_power(folders, jobs):
        fake_simulator(0.0)(folders, jobs)
        for folder in folders:
            (folder / "run.log").write_text("Total analysis time (seconds) = 1\n")
        return [0] * len(folders)
    assert dc.main(["--speed", "fast"] + arguments(tmp_path / "b"), simulate=no_power) == 1
    assert "power_uw" not in printed(capsys)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert dc.main(["--speed", "fast"]) == 2


def test_transfer_worst_level_with_a_stand_in(tmp_path, capsys):
    assert transfer.main(arguments(tmp_path), simulate=fake_simulator(0.01)) == 0
    figures = printed(capsys)
    assert float(figures["err_fast_pct"]) == pytest.approx(1.0, abs=0.4)
    assert float(figures["err_slow_pct"]) == pytest.approx(1.0, abs=0.4)


# ------------------------------------------------------------------------------
# Phase margin between coarse points
# ------------------------------------------------------------------------------

def test_margin_is_interpolated_between_coarse_points():
    """Four points a decade put the crossing between two points whose
    phases differ by about 25 degrees."""
    frequency = np.logspace(1, 9, 33)
    pole1, pole2, dc_gain = 1e2, 3e6, 1e5
    s = 2j * np.pi * frequency
    gain = dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    fine = np.logspace(6, 8, 200001)
    magnitude = dc_gain / np.abs((1 + 1j * fine / pole1) * (1 + 1j * fine / pole2))
    crossing = fine[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))
    found_crossing, margin = worst_margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=2.0)
    assert found_crossing == pytest.approx(crossing, rel=0.1)
