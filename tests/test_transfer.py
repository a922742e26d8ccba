# ==============================================================================
# test_transfer.py    staircase bench helpers
# ==============================================================================

import pytest

from dc_report import level_name
from transfer import main as transfer_main
from transfer import worst_error, write_deck


def test_worst_level_in_both_orders():
    assert worst_error([(-0.7, 0.2), (0.3, 0.6)]) == (0.3, 0.6)
    assert worst_error([(0.3, 0.6), (-0.7, 0.2)]) == (0.3, 0.6)


def test_level_names():
    assert level_name(0.5) == "p50"
    assert level_name(-0.3) == "m30"
    assert level_name(0.0) == "p00"
    assert level_name(-0.7) == "m70"


def test_deck_sets_speed_and_level(tmp_path):
    write_deck(tmp_path / "run", "slow", -0.3, "h.spice", "n.spice")
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert ".param slowsel = 1" in deck and ".param lev1    = -0.3" in deck
    assert "3.90625e-06" in deck
    assert "set num_threads=1" in deck


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert transfer_main([]) == 2
