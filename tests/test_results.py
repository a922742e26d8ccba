# ==============================================================================
# test_results.py    results table from a values file
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

from results import ResultsError, main, read_values, spec_rows, table  # noqa: E402

LIMITS = """
[[spec]]
name = "error"
figure = "dc.err"
max = 1.0
unit = "%"

[[spec]]
name = "margin"
figure = "loop.pm"
min = 55
unit = "deg"

[[spec]]
name = "spread"
figure = "dc.off"
min = -1.0
max = 1.0
"""

HEADER = "row,where,value,unit,netlist\n"


def project(tmp_path, values):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "top.toml").write_text('include = "signoff/limits.toml"\n')
    (tmp_path / "values.csv").write_text(HEADER + values)
    return spec_rows("signoff/top.toml", tmp_path)


def rows_of(lines):
    return {line.split(" | ")[0].strip("| "): line.split(" | ") for line in lines[2:]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_values_in_both_orders(tmp_path, order):
    entries = ["error,tt,0.2,%,schematic\n", "error,ss_cold,0.7,%,schematic\n",
               "margin,tt,80,deg,schematic\n", "margin,ff_hot,61,deg,schematic\n",
               "spread,tt lower,-1.3,,schematic\n", "spread,tt upper,0.4,,schematic\n"]
    rows = project(tmp_path, "".join(entries[::order]))
    lines = rows_of(table(rows, read_values(tmp_path / "values.csv")))
    assert lines["error"][2] == "0.7" and lines["error"][3] == "ss_cold"
    assert lines["error"][5].startswith("met")
    assert lines["margin"][2] == "61" and lines["margin"][3] == "ff_hot"
    assert lines["spread"][2] == "-1.3" and lines["spread"][5].startswith("missed")


def test_missing_row_is_not_measured(tmp_path):
    rows = project(tmp_path, "error,tt,0.2,%,schematic\n")
    lines = rows_of(table(rows, read_values(tmp_path / "values.csv")))
    assert "not measured" in lines["margin"][-1]


def test_missing_or_garbled_values_fail(tmp_path):
    project(tmp_path, "error,tt,abc,%,schematic\n")
    with pytest.raises(ResultsError):
        read_values(tmp_path / "values.csv")
    with pytest.raises(ResultsError):
        read_values(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text(HEADER)
    with pytest.raises(ResultsError):
        read_values(tmp_path / "empty.csv")


def test_readme_block_is_replaced(tmp_path, monkeypatch):
    project(tmp_path, "error,tt,0.2,%,schematic\n")
    readme = tmp_path / "README.md"
    readme.write_text("intro\n<!-- results: begin -->\nold\n<!-- results: end -->\nrest\n")
    monkeypatch.chdir(tmp_path)
    assert main(["values.csv", "--config", "signoff/top.toml", "--target", "README.md"]) == 0
    text = readme.read_text()
    assert "old" not in text and "| error | <= 1 % | 0.2 |" in text and text.endswith("rest\n")
    readme.write_text("no markers\n")
    assert main(["values.csv", "--config", "signoff/top.toml", "--target", "README.md"]) == 1


def test_named_block_leaves_the_other_alone(tmp_path, monkeypatch):
    project(tmp_path, "error,tt,0.3,%,extracted\n")
    readme = tmp_path / "README.md"
    readme.write_text("<!-- results: begin -->\nkeep\n<!-- results: end -->\n"
                      "<!-- drawn: begin -->\nold\n<!-- drawn: end -->\n")
    monkeypatch.chdir(tmp_path)
    assert main(["values.csv", "--config", "signoff/top.toml", "--target", "README.md",
                 "--block", "drawn"]) == 0
    text = readme.read_text()
    assert "keep" in text and "old" not in text and "| extracted layout | met |" in text
    assert main(["values.csv", "--config", "signoff/top.toml", "--target", "README.md",
                 "--block", "missing"]) == 1
