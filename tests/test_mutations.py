# ==============================================================================
# test_mutations.py    planted measurement bugs that the tests catch
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = ("meas", "benches", "loop", "tests")
CHECKS = ["tests/test_known_answers.py", "tests/test_bitstream.py", "tests/test_loopgain.py",
          "tests/test_loop_options.py", "tests/test_worst.py", "tests/test_integ2_map.py"]
PATCHES = ["meas_error_half", "meas_report_half", "dc_schedule_sign", "loopgain_no_interpolation",
           "loop_options_self", "dc_power_lowest", "worst_last_case", "integ2_map_prop_sign"]


def copy_project(target):
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, target / folder,
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))


def run_checks(folder):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider"]
                          + CHECKS, cwd=folder, capture_output=True, text=True)


def test_clean_copy_passes(tmp_path):
    copy_project(tmp_path)
    result = run_checks(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]


@pytest.mark.parametrize("name", PATCHES)
def test_planted_bug_is_caught(tmp_path, name):
    copy_project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults" / f"{name}.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = run_checks(tmp_path)
    assert result.returncode == 1, result.stdout[-2000:]
