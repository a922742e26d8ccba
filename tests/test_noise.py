# ==============================================================================
# test_noise.py    noise integration against closed forms
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from noise import integrated_rms
from noise_report import main as noise_main
from spicedata import DataError

FREQUENCY = np.logspace(0, 5, 101)
CASES = Path(__file__).parent / "cases"


def test_white_noise():
    density = np.full_like(FREQUENCY, 10e-9)
    assert integrated_rms(FREQUENCY, density, 10, 8e3) == pytest.approx(10e-9 * np.sqrt(7990), rel=1e-3)


def test_flicker_noise():
    density = np.sqrt(1e-12 / FREQUENCY)
    assert integrated_rms(FREQUENCY, density, 10, 1e3) == pytest.approx(np.sqrt(1e-12 * np.log(100)), rel=1e-3)


def test_band_outside_the_sweep_fails():
    with pytest.raises(DataError):
        integrated_rms(FREQUENCY, np.ones_like(FREQUENCY), 0.1, 1e3)


OPERATING_POINT = {"x1p_op_fast_mv": 4.0, "x1n_op_fast_mv": -3.0, "vin_err_fast_pct": 2.5,
                   "x1p_op_slow_mv": 1.0, "x1n_op_slow_mv": -1.5, "vin_err_slow_pct": 0.7}


def write_log(folder, skip=None):
    """A log with one fallback and the deck's operating-point lines."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "Note: Transient op started"]
    lines += [f"{name} = {value}" for name, value in OPERATING_POINT.items() if name != skip]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_report_per_band(tmp_path, capsys):
    for speed in ("fast", "slow"):
        np.savetxt(tmp_path / f"noise_{speed}.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 100e-9)]))
    write_log(tmp_path)
    assert noise_main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["op_fallbacks"] == "1"
    assert printed["x1_op_ok"] == "1"
    assert float(printed["vin_fs_err_pct"]) == pytest.approx(2.5)
    assert float(printed["vn_fast_uv"]) == pytest.approx(0.1 * np.sqrt(7990), rel=1e-3)
    assert float(printed["vn_slow_uv"]) == pytest.approx(0.1 * np.sqrt(990), rel=1e-3)


def test_report_missing_or_garbled(tmp_path, capsys):
    assert noise_main(["--dir", str(tmp_path)]) == 1
    (tmp_path / "noise_fast.txt").write_text("10 nan\n100 1e-8\n")
    (tmp_path / "noise_slow.txt").write_text("10 1e-8 3\n")
    assert noise_main(["--dir", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_report_without_an_operating_point_line_fails(tmp_path, capsys):
    for speed in ("fast", "slow"):
        np.savetxt(tmp_path / f"noise_{speed}.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 100e-9)]))
    write_log(tmp_path, skip="vin_err_slow_pct")
    assert noise_main(["--dir", str(tmp_path)]) == 1
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "vin_fs_err_pct" not in printed and printed["x1_op_ok"] == "1"
