# ==============================================================================
# test_assist_report.py    OTA1 share and change charge on known waveforms
# ==============================================================================

import numpy as np
import pytest

from assist_report import COLUMNS, RAMP, change_charge, main as assist_main, peak_excursion, speed_figures
from spicedata import DataError

VDD = 1.8
VCM = 0.9
PERIOD = 488.28125e-9
CLOCKS = 44
C_UNIT = 2e-12
R_Z = 84e3
STEP = 0.5e-9


def waveforms(share=0.3, miller=0.2, charge=0.0, tail_step=0.0, bits=(1, 1, 1, 0), through_miller=False,
              summing_step=0.0):
    """Fast-speed waveforms: x1 a sine, OTA1 carrying `share` of the C1
    current plus `miller` of it sent back through the Miller resistor,
    and a pulse of `charge` after each change of dp, from the output stage
    or, with through_miller, from x1 into the Miller capacitor. The summing
    nodes part by `summing_step` (sp - sn) for 10 ns after each change."""
    time = np.arange(0, CLOCKS * PERIOD, STEP)
    frequency = 1 / (4 * PERIOD)
    swing = 0.2 * np.sin(2 * np.pi * frequency * time)
    through_c1 = C_UNIT * 0.1 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)

    pattern = np.array([bits[k % len(bits)] for k in range(CLOCKS)])
    edge_times = np.arange(CLOCKS) * PERIOD + PERIOD / 4 + 20e-9
    index = np.clip(np.searchsorted(edge_times, time) - 1, 0, CLOCKS - 1)
    dp = np.where(time < edge_times[0], 0.0, VDD * pattern[index])

    pulse = np.zeros_like(time)
    tail = np.full_like(time, 1.4)
    changes = edge_times[1:][pattern[1:] != pattern[:-1]]
    for number, edge in enumerate(changes):
        inside = (time >= edge) & (time < edge + 10e-9)
        pulse[inside] += charge / 10e-9
        tail[time >= edge] += tail_step * (1 if number % 2 == 0 else -1)

    back = miller * through_c1 + (pulse if through_miller else 0.0)
    summing = summing_step * (pulse != 0)
    wave = {name: np.zeros_like(time) for name in COLUMNS}
    wave.update({
        "clk": np.where((time % PERIOD) > PERIOD / 4, VDD, 0.0),
        "dp": dp,
        "i_o1p": share * through_c1 + back + (0.0 if through_miller else pulse),
        "i_o1n": -(share * through_c1 + back + (0.0 if through_miller else pulse)),
        "i_rin": np.full_like(time, -1 / 500e3),
        "i_rz": np.full_like(time, -1 / R_Z),
        "i_cunit": np.full_like(time, C_UNIT * RAMP),
        "inp": np.full_like(time, VCM + 0.225), "inn": np.full_like(time, VCM - 0.225),
        "x1p": VCM + swing / 2, "x1n": VCM - swing / 2,
        "sp": VCM + summing / 2, "sn": VCM - summing / 2,
        "d1": VCM + back * R_Z, "mp": np.full_like(time, VCM),
        "d2": VCM - back * R_Z, "mn": np.full_like(time, VCM),
        "tail": tail,
    })
    return time, wave


def write(path, time, wave):
    columns = []
    for name in COLUMNS:
        columns += [time, wave[name]]
    np.savetxt(path, np.column_stack(columns))


def figures(tmp_path, **options):
    time, wave = waveforms(**options)
    write(tmp_path / "assist_fast.txt", time, wave)
    return {name: value for name, value, _ in speed_figures(tmp_path / "assist_fast.txt", "fast", VDD)}


def test_share_of_a_known_split(tmp_path):
    result = figures(tmp_path, share=0.3, miller=0.0)
    assert result["ota1_share_fast"] == pytest.approx(0.3, rel=0.02)
    assert result["x1_side_peak_fast_mv"] == pytest.approx(100, rel=0.01)
    assert result["c1_rms_fast_na"] == pytest.approx(1e9 * C_UNIT * 0.1 * 2 * np.pi / (4 * PERIOD) / np.sqrt(2), rel=0.02)


def test_miller_current_is_removed_with_its_sign(tmp_path):
    # a swapped sign would read 0.3 + 2 * 0.2
    assert figures(tmp_path, share=0.3, miller=0.2)["ota1_share_fast"] == pytest.approx(0.3, rel=0.02)


def test_charge_after_each_change(tmp_path):
    quiet = figures(tmp_path, share=0.0, miller=0.0, charge=0.0)
    assert quiet["change_charge_fast_fc"] < 0.05
    result = figures(tmp_path, share=0.0, miller=0.0, charge=10e-15, tail_step=0.5)
    assert result["change_charge_fast_fc"] == pytest.approx(10, rel=0.05)
    assert result["change_peak_fast_ua"] == pytest.approx(1.0, rel=0.05)
    assert result["copy_tail_step_fast_mv"] == pytest.approx(500, rel=0.01)
    assert result["changes_fast"] > 10


def test_charge_into_the_miller_capacitor_is_not_from_the_stage(tmp_path):
    result = figures(tmp_path, share=0.0, miller=0.0, charge=10e-15, through_miller=True)
    assert result["change_charge_fast_fc"] < 0.05
    assert result["x1_change_charge_fast_fc"] == pytest.approx(10, rel=0.05)


def test_largest_charge_in_both_orders():
    time = np.arange(0, 400e-9, 0.1e-9)
    for first, second in ((5e-15, -12e-15), (-12e-15, 5e-15)):
        current = np.zeros_like(time)
        current[(time >= 50e-9) & (time < 60e-9)] = first / 10e-9
        current[(time >= 200e-9) & (time < 210e-9)] = second / 10e-9
        charge, _, count = change_charge(time, current, [50e-9, 200e-9], 60e-9)
        assert count == 2
        assert charge == pytest.approx(-12e-15, rel=0.02)


def test_ramp_after_the_edge_is_not_charge():
    time = np.arange(0, 400e-9, 0.1e-9)
    current = 1e-7 + 2.0 * time
    current[(time >= 100e-9) & (time < 110e-9)] += 3e-15 / 10e-9
    charge, _, _ = change_charge(time, current, [100e-9], 60e-9)
    assert charge == pytest.approx(3e-15, rel=0.02)


def test_no_change_of_decision_fails(tmp_path):
    with pytest.raises(DataError):
        figures(tmp_path, bits=(1,))


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert assist_main(["--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    (tmp_path / "assist_fast.txt").write_text("0 1 2\n")
    (tmp_path / "assist_slow.txt").write_text("garbled\n")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 10\n")
    assert assist_main(["--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "ota1_share" not in capsys.readouterr().out
    assert assist_main(["--dir", str(tmp_path)]) == 2


# ------------------------------------------------------------------------------
# Summing-node excursion
# ------------------------------------------------------------------------------

def test_summing_node_excursion_of_a_known_step(tmp_path):
    quiet = figures(tmp_path, charge=10e-15)
    assert quiet["sum_excursion_fast_mv"] == 0.0
    result = figures(tmp_path, charge=10e-15, summing_step=0.041)
    assert result["sum_excursion_fast_mv"] == pytest.approx(41.0, abs=0.01)
    assert result["sum_excursion_signed_fast_mv"] == pytest.approx(41.0, abs=0.01)


def test_negative_excursion_reads_as_its_size(tmp_path):
    result = figures(tmp_path, charge=10e-15, summing_step=-0.013)
    assert result["sum_excursion_fast_mv"] == pytest.approx(13.0, abs=0.01)
    assert result["sum_excursion_signed_fast_mv"] == pytest.approx(-13.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(-0.013, 0.041), (0.041, -0.013)])
def test_larger_excursion_in_either_order(first, second):
    time = np.arange(0, 100e-9, 1e-9)
    sp = np.full_like(time, 0.9)
    sp[30] += first
    sp[70] += second
    assert peak_excursion(time, sp, np.full_like(time, 0.9), 0.0) == pytest.approx(0.041)
    assert peak_excursion(time, np.full_like(time, 0.9), sp, 0.0) == pytest.approx(-0.041)


def test_excursion_before_the_settling_span_is_left_out():
    time = np.arange(0, 100e-9, 1e-9)
    sp = np.full_like(time, 0.9)
    sp[10] += 0.2
    sp[70] += 0.005
    assert peak_excursion(time, sp, np.full_like(time, 0.9), 50e-9) == pytest.approx(0.005)
    with pytest.raises(DataError):
        peak_excursion(time, sp, sp, 200e-9)
