# ==============================================================================
# test_oplog.py    operating-point fallbacks read from ngspice logs
# ==============================================================================

from pathlib import Path

import pytest

from oplog import LogError, count_notes, main as oplog_main, read_notes

CASES = Path(__file__).parent / "cases"


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_direct_log():
    assert read_notes(CASES / "op_direct.log") == (0, 0)


def test_stepping_is_counted_but_not_a_fallback():
    assert read_notes(CASES / "op_stepping.log") == (0, 3)


def test_fallback_log():
    assert read_notes(CASES / "op_fallback.log") == (1, 3)


def test_fallbacks_add_up_over_analyses():
    text = (CASES / "op_fallback.log").read_text()
    assert count_notes(text + text)[0] == 2


def test_report_prints_both_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text((CASES / "op_fallback.log").read_text())
    assert oplog_main(["--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == {"op_fallbacks": "1", "op_steppings": "3"}


def test_missing_log_fails(tmp_path, capsys):
    assert oplog_main(["--dir", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_log_without_analysis_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Error: no such file cells.spice\n")
    with pytest.raises(LogError):
        read_notes(tmp_path / "run.log")
    assert oplog_main(["--dir", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
