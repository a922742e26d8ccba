# ==============================================================================
# test_gm_loop_report.py    conveyor margins from both injections
# ==============================================================================

import numpy as np
import pytest

from gm_loop_report import LEVELS, SIDES, SPEEDS, main as gm_main
from loopgain import worst_margin

FREQUENCY = np.logspace(1, 9, 401)


def injections(pole2):
    """A Norton amplifier with poles at 1 kHz and pole2 driving an RC load;
    returns the node voltages, branch currents and true loop gain."""
    s = 2j * np.pi * FREQUENCY
    g = 1e-3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * pole2)))
    z_out = 2e4 + 0 * s
    z_load = 1 / (1 / 2e4 + s * 1e-13)
    vb = np.ones_like(s)
    va = -z_out * vb * (1 / z_load + g)
    v = 1 / (1 / z_out + 1 / z_load + g)
    ia = -g * v - v / z_out
    ib = v / z_load
    return va, vb, ia, ib, g * z_out * z_load / (z_out + z_load)


def write_pair(folder, tag, pole2, shift=1.0):
    va, vb, ia, ib, truth = injections(pole2)
    for prefix, first, second, scale in (("gm_v", va, vb, 1.0), ("gm_i", ia, ib, shift)):
        table = np.column_stack([FREQUENCY * scale, first.real, first.imag,
                                 FREQUENCY * scale, second.real, second.imag])
        np.savetxt(folder / f"{prefix}_{tag}.txt", table)
    return worst_margin(FREQUENCY, truth)[1]


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def write_log(folder, offsets=None, fallback=False):
    """run.log with node x of each conveyor at each case; `offsets` maps a
    case name to its value in mV, all others read 2 mV."""
    offsets = offsets or {}
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    if fallback:
        lines.append("Transient op started")
    for speed in SPEEDS:
        for level in LEVELS:
            for side in SIDES:
                name = f"x{side}_op_{speed}_{level}_mv"
                lines.append(f"{name} = {offsets.get(name, 2.0)}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_all(folder, poor_tag=None):
    write_log(folder)
    margins = {}
    for speed in SPEEDS:
        for side in SIDES:
            for level in LEVELS:
                tag = f"{speed}_{side}_{level}"
                margins[tag] = write_pair(folder, tag, 1e4 if tag == poor_tag else 5e7)
    return margins


def test_each_case_and_the_worst(tmp_path, capsys):
    margins = write_all(tmp_path, poor_tag="fast_n_full")
    assert gm_main(["--dir", str(tmp_path)]) == 0
    result = printed(capsys)
    assert float(result["pm_fast_n_full_deg"]) == pytest.approx(margins["fast_n_full"], abs=0.5)
    assert float(result["pm_fast_deg"]) == pytest.approx(margins["fast_n_full"], abs=0.5)
    assert float(result["pm_slow_deg"]) == pytest.approx(margins["slow_p_zero"], abs=0.5)
    assert margins["fast_n_full"] < 60 < margins["slow_p_zero"]


@pytest.mark.parametrize("poor_tag", ["fast_p_zero", "fast_n_full"])
def test_worst_in_either_position(tmp_path, capsys, poor_tag):
    margins = write_all(tmp_path, poor_tag=poor_tag)
    assert gm_main(["--dir", str(tmp_path)]) == 0
    assert float(printed(capsys)["pm_fast_deg"]) == pytest.approx(margins[poor_tag], abs=0.5)


def test_missing_case_prints_no_worst(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "gm_i_slow_p_full.txt").unlink()
    assert gm_main(["--dir", str(tmp_path)]) == 1
    result = printed(capsys)
    assert "pm_slow_deg" not in result and "pm_slow_p_full_deg" not in result


def test_garbled_and_mismatched_files_fail(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "gm_v_fast_p_zero.txt").write_text("1 2 3 4\n")
    write_pair(tmp_path, "fast_n_zero", 5e7, shift=1.01)
    assert gm_main(["--dir", str(tmp_path)]) == 1
    result = printed(capsys)
    assert "pm_fast_p_zero_deg" not in result and "pm_fast_n_zero_deg" not in result
    assert "pm_fast_deg" not in result


# ------------------------------------------------------------------------------
# Operating points of the conveyors
# ------------------------------------------------------------------------------

def test_operating_point_figures(tmp_path, capsys):
    write_all(tmp_path)
    write_log(tmp_path, {"xn_op_slow_full_mv": -7.5})
    assert gm_main(["--dir", str(tmp_path)]) == 0
    result = printed(capsys)
    assert float(result["x_dev_mv"]) == pytest.approx(7.5)
    assert result["x_op_ok"] == "1"
    assert result["op_fallbacks"] == "0"


@pytest.mark.parametrize("name", ["xp_op_fast_zero_mv", "xn_op_slow_full_mv"])
def test_conveyor_out_of_regulation_in_either_position(tmp_path, capsys, name):
    write_all(tmp_path)
    write_log(tmp_path, {name: -50.5})
    assert gm_main(["--dir", str(tmp_path)]) == 0
    result = printed(capsys)
    assert result["x_op_ok"] == "0"
    assert float(result["x_dev_mv"]) == pytest.approx(50.5)


def test_fallback_is_printed(tmp_path, capsys):
    write_all(tmp_path)
    write_log(tmp_path, fallback=True)
    assert gm_main(["--dir", str(tmp_path)]) == 0
    assert printed(capsys)["op_fallbacks"] == "1"


def test_missing_or_garbled_log_fails(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "run.log").unlink()
    assert gm_main(["--dir", str(tmp_path)]) == 1
    result = printed(capsys)
    assert "x_op_ok" not in result and "op_fallbacks" not in result

    write_log(tmp_path, {"xp_op_fast_full_mv": "nan"})
    assert gm_main(["--dir", str(tmp_path)]) == 1
    assert "x_op_ok" not in printed(capsys)
