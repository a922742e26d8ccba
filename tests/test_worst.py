# ==============================================================================
# test_worst.py    worst cases of the echoed figures
# ==============================================================================

import pytest

from spicedata import DataError
from worst import RULES, cases, case_values, echoed, figures, main as worst_main, worst

ANALYSIS = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"


def log_text(values, extra=()):
    lines = [ANALYSIS, *extra]
    lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def rule(bench, figure):
    return next(names for name, _, names in RULES[bench] if name == figure)


# ------------------------------------------------------------------------------
# Reductions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(1.5, 4.0, -2.0), (-2.0, 4.0, 1.5), (4.0, -2.0, 1.5)])
def test_reductions_in_any_order(values):
    assert worst(list(values), "max") == 4.0
    assert worst(list(values), "min") == -2.0
    assert worst(list(values), "absmax") == 4.0
    assert worst([-value * 3 for value in values], "absmax") == 12.0


@pytest.mark.parametrize("values", [(49.9, -50.1), (-50.1, 49.9), (10.0, 50.1)])
def test_one_case_outside_the_window(values):
    assert worst(list(values), "within:50") == 0


def test_every_case_inside_the_window():
    assert worst([49.9, -49.9, 0.0], "within:50") == 1


def test_no_cases_fails():
    with pytest.raises(DataError):
        worst([], "max")


def test_case_names():
    assert cases("x{side}_op_{speed}_mv", side="pn", speed=("fast", "slow")) == [
        "xp_op_fast_mv", "xp_op_slow_mv", "xn_op_fast_mv", "xn_op_slow_mv"]


# ------------------------------------------------------------------------------
# Reading the log
# ------------------------------------------------------------------------------

def test_echo_lines_are_read_and_other_lines_ignored():
    found = echoed("x = 1.5\nReference value :  1.00000e+00\n  y =  -2.5E-03 \nz = 3 4\n")
    assert found == {"x": ["1.5"], "y": ["-2.5E-03"]}


def test_missing_duplicated_or_garbled_case_fails():
    with pytest.raises(DataError):
        case_values(echoed("a = 1\n"), ["a", "b"])
    with pytest.raises(DataError):
        case_values(echoed("a = 1\na = 2\n"), ["a"])
    with pytest.raises(DataError):
        case_values(echoed("a = 1.2.3\n"), ["a"])
    with pytest.raises(DataError):
        case_values(echoed("a = inf\n"), ["a"])


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def copy_swing_values(worst_case, error=4.0, vds=90.0):
    values = {}
    for case in ("x1p_high_dp0", "x1p_high_dp1", "x1p_low_dp0", "x1p_low_dp1"):
        bad = case == worst_case
        values[f"copy_err_pct_{case}"] = error if bad else 1.0
        values[f"copy_least_vds_mv_{case}"] = vds if bad else 140.0
        values[f"miller_copy_err_pct_{case}"] = 2 * error if bad else 2.0
    return values


@pytest.mark.parametrize("worst_case", ["x1p_high_dp0", "x1p_low_dp1"])
def test_copy_swing_worst_in_either_position(worst_case):
    results, errors = figures("copy_swing", log_text(copy_swing_values(worst_case)))
    assert errors == []
    assert dict(results) == {"copy_err_pct": 4.0, "copy_least_vds_mv": 90.0, "miller_copy_err_pct": 8.0}


@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_assist_sweep_worst_speed_and_half(first, second):
    values = {}
    for speed, level in (("fast", first), ("slow", second)):
        values[f"assist_err_pct_{speed}_pos"] = level
        values[f"assist_err_pct_{speed}_neg"] = level / 2
        values[f"miller_legs_pct_{speed}_pos"] = 1.0
        values[f"miller_legs_pct_{speed}_neg"] = level
    result = dict(figures("assist_sweep", log_text(values))[0])
    assert result["assist_err_pct"] == 7.0
    assert result["assist_err_pct_fast"] == first and result["assist_err_pct_slow"] == second
    assert result["miller_legs_pct_fast"] == first and result["miller_legs_pct_slow"] == second


@pytest.mark.parametrize("bench, figure", [("integ1_loop", "x1_op_ok"), ("noise", "x1_op_ok"),
                                           ("integ2_loop", "y2_op_ok"), ("gm_loop", "x_op_ok")])
def test_operating_point_flag_over_every_case(bench, figure):
    names = rule(bench, figure)
    assert len(names) >= 4
    for bad in (names[0], names[-1]):
        values = {name: 3.0 for name in names}
        for rows in RULES[bench]:
            values.update({name: 1.0 for name in rows[2] if name not in values})
        assert dict(figures(bench, log_text(values))[0])[figure] == 1
        values[bad] = -51.0
        assert dict(figures(bench, log_text(values))[0])[figure] == 0


@pytest.mark.parametrize("bench", ["integ1_loop", "noise"])
@pytest.mark.parametrize("fast, slow", [(1.2, 3.4), (3.4, 1.2)])
def test_balancing_input_worse_speed(bench, fast, slow):
    values = {name: 0.0 for name in rule(bench, "x1_op_ok")}
    values.update({"vin_err_fast_pct": fast, "vin_err_slow_pct": slow})
    assert dict(figures(bench, log_text(values))[0])["vin_fs_err_pct"] == 3.4


@pytest.mark.parametrize("bad_state", ["dp0", "dp1"])
def test_dac_op_worst_decision(bad_state):
    values = {}
    for state in ("dp0", "dp1"):
        bad = state == bad_state
        values[f"servo_vss_room_mv_{state}"] = 150.0 if bad else 700.0
        values[f"servo_vdd_room_mv_{state}"] = 600.0
        for leg in ("p", "na", "nb"):
            values[f"main_{leg}_err_pct_{state}"] = 0.8 if bad and leg == "nb" else 0.1
            values[f"copy_{leg}_err_pct_{state}"] = 1.2 if bad and leg == "p" else 0.2
        values[f"x1p_op_mv_{state}"] = -30.0 if bad else 5.0
        values[f"x1n_op_mv_{state}"] = 4.0
        values[f"vin_err_pct_{state}"] = 2.5 if bad else 0.5
    result, errors = figures("dac_op", log_text(values))
    assert errors == []
    assert dict(result) == {"servo_headroom_mv": 150.0, "dac_cell_err_pct": 0.8,
                            "dac_copy_err_pct": 1.2, "x1_op_mv": 30.0, "vin_fs_err_pct": 2.5}


def test_missing_case_prints_no_figure():
    values = copy_swing_values("x1p_high_dp0")
    del values["copy_err_pct_x1p_low_dp0"]
    results, errors = figures("copy_swing", log_text(values))
    assert "copy_err_pct" not in dict(results)
    assert len(errors) == 1


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_worst_and_fallbacks(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(copy_swing_values("x1p_low_dp0"),
                                               extra=["Transient op started"]))
    assert worst_main(["copy_swing", "--dir", str(tmp_path)]) == 0
    result = printed(capsys)
    assert float(result["copy_err_pct"]) == 4.0
    assert result["op_fallbacks"] == "1"


def test_command_fails_without_log_or_case(tmp_path, capsys):
    assert worst_main(["copy_swing", "--dir", str(tmp_path)]) == 1
    assert "copy_err_pct" not in printed(capsys)

    values = copy_swing_values("x1p_low_dp0")
    values["copy_least_vds_mv_x1p_high_dp1"] = "garbled"
    (tmp_path / "run.log").write_text(log_text(values))
    assert worst_main(["copy_swing", "--dir", str(tmp_path)]) == 1
    assert "copy_least_vds_mv" not in printed(capsys)


@pytest.mark.parametrize("bias, reference", [(0.3, 1.4), (1.4, 0.3)])
def test_startup_worse_current_in_either_order(bias, reference):
    text = log_text({"ibias_op_err_pct": bias, "iref_op_err_pct": reference})
    assert dict(figures("startup", text)[0]) == {"op_match_err_pct": 1.4}
    assert figures("startup", log_text({"ibias_op_err_pct": bias}))[1] != []
