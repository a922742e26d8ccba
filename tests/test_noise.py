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


def test_report_per_band(tmp_path, capsys):
    for speed in ("fast", "slow"):
        np.savetxt(tmp_path / f"noise_{speed}.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 100e-9)]))
    shutil.copy(CASES / "op_fallback.log", tmp_path / "run.log")
    assert noise_main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["op_fallbacks"] == "1"
    assert float(printed["vn_fast_uv"]) == pytest.approx(0.1 * np.sqrt(7990), rel=1e-3)
    assert float(printed["vn_slow_uv"]) == pytest.approx(0.1 * np.sqrt(990), rel=1e-3)


def test_report_missing_or_garbled(tmp_path, capsys):
    assert noise_main(["--dir", str(tmp_path)]) == 1
    (tmp_path / "noise_fast.txt").write_text("10 nan\n100 1e-8\n")
    (tmp_path / "noise_slow.txt").write_text("10 1e-8 3\n")
    assert noise_main(["--dir", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
