# ==============================================================================
# test_loop_options.py    bit comparison against the tight reference run
# ==============================================================================

import numpy as np
import pytest

import loop_options
from loop_options import CLOCKS, compare_runs
from spicedata import DataError
from test_bitstream import VDD, clock_and_dout, first_order_stream
from test_known_answers import arguments, printed

STREAM = first_order_stream(0.3, CLOCKS)


def write_bits(folder, bits, cpu_seconds=10.0):
    folder.mkdir(parents=True, exist_ok=True)
    time, clock, dout = clock_and_dout(bits)
    np.savetxt(folder / "dout.txt", np.column_stack([time, clock, time, dout]))
    (folder / "run.log").write_text(f"Total analysis time (seconds) = {cpu_seconds}\n")
    return folder


def flipped(bits, *positions):
    bits = list(bits)
    for position in positions:
        bits[position] = -bits[position]
    return bits


# ------------------------------------------------------------------------------
# Comparison of two runs
# ------------------------------------------------------------------------------

def test_equal_runs_differ_nowhere(tmp_path):
    run, reference = write_bits(tmp_path / "a", STREAM), write_bits(tmp_path / "b", STREAM)
    assert compare_runs(run, reference, VDD) == (0, CLOCKS)


def test_one_flipped_bit_gives_one(tmp_path):
    run = write_bits(tmp_path / "a", flipped(STREAM, 17))
    reference = write_bits(tmp_path / "b", STREAM)
    assert compare_runs(run, reference, VDD) == (1, CLOCKS)


def test_three_flipped_bits_in_both_orders(tmp_path):
    first = write_bits(tmp_path / "a", flipped(STREAM, 0, 20, CLOCKS - 1))
    second = write_bits(tmp_path / "b", STREAM)
    assert compare_runs(first, second, VDD)[0] == 3
    assert compare_runs(second, first, VDD)[0] == 3


def test_missing_bit_counts_as_a_difference(tmp_path):
    short = write_bits(tmp_path / "short", STREAM[:-1])
    reference = write_bits(tmp_path / "full", STREAM)
    assert compare_runs(short, reference, VDD) == (1, CLOCKS)

    # a short reference is a failed run, not a difference
    with pytest.raises(DataError):
        compare_runs(reference, short, VDD)


def test_extra_bit_counts_as_a_difference(tmp_path):
    longer = write_bits(tmp_path / "long", STREAM + [1])
    reference = write_bits(tmp_path / "full", STREAM)
    assert compare_runs(longer, reference, VDD) == (1, CLOCKS)
    assert compare_runs(reference, longer, VDD) == (1, CLOCKS + 1)


def test_a_run_compared_with_itself_fails(tmp_path):
    run = write_bits(tmp_path / "a", STREAM)
    with pytest.raises(DataError):
        compare_runs(run, tmp_path / "a", VDD)


def test_missing_or_garbled_stream_fails(tmp_path):
    reference = write_bits(tmp_path / "b", STREAM)
    (tmp_path / "empty").mkdir()
    with pytest.raises(DataError):
        compare_runs(tmp_path / "empty", reference, VDD)
    with pytest.raises(DataError):
        compare_runs(reference, tmp_path / "empty", VDD)

    garbled = write_bits(tmp_path / "g", STREAM)
    (garbled / "dout.txt").write_text("0 0 0 nonsense\n")
    with pytest.raises(DataError):
        compare_runs(garbled, reference, VDD)
    with pytest.raises(DataError):
        compare_runs(reference, garbled, VDD)


# ------------------------------------------------------------------------------
# Whole bench with a stand-in simulator
# ------------------------------------------------------------------------------

def stand_in(loop_flips, tight_missing=False):
    """Writes the tight runs' stream unchanged and flips `loop_flips[speed]`
    bits of the loop runs."""
    def simulate(folders, jobs):
        for folder in folders:
            speed, kind = folder.name.split("_")
            if kind == "loop":
                write_bits(folder, flipped(STREAM, *range(loop_flips[speed])), cpu_seconds=10.0)
            elif not tight_missing:
                write_bits(folder, STREAM, cpu_seconds=25.0)
        return [0] * len(folders)
    return simulate


def test_bench_counts_each_speed_against_its_tight_run(tmp_path, capsys):
    assert loop_options.main(arguments(tmp_path), simulate=stand_in({"fast": 2, "slow": 5})) == 0
    figures = printed(capsys)
    assert figures["bit_differences_fast"] == "2"
    assert figures["bit_differences_slow"] == "5"
    assert figures["bits_fast"] == str(CLOCKS)
    assert float(figures["cpu_ratio_tight_fast"]) == pytest.approx(2.5)
    assert ".option trtol=0.05" in (tmp_path / "fast_tight" / "run.sp").read_text()
    assert ".option trtol" not in (tmp_path / "fast_loop" / "run.sp").read_text()


def test_bench_without_tight_streams_fails(tmp_path, capsys):
    simulate = stand_in({"fast": 0, "slow": 0}, tight_missing=True)
    assert loop_options.main(arguments(tmp_path), simulate=simulate) == 1
    assert "bit_differences_fast" not in capsys.readouterr().out


def test_failed_simulation_fails(tmp_path, capsys):
    def crashed(folders, jobs):
        return [1] * len(folders)
    assert loop_options.main(arguments(tmp_path), simulate=crashed) == 1
    assert "bit_differences" not in capsys.readouterr().out
