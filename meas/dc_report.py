# ==============================================================================
# dc_report.py    bitstream means, errors and CPU time of a loop run
# ==============================================================================

import re
from pathlib import Path

from bitstream import error_pct, sample_bits, segment_means
from spicedata import DataError, read_real


def level_name(level):
    return ("p" if level >= 0 else "m") + "%02d" % round(abs(level) * 100)


def cpu_seconds(log_path):
    """CPU time of the run, from the last `rusage time` line of its log."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise DataError(f"{log_path}: missing")
    match = None
    for line in log_path.read_text(errors="replace").splitlines():
        found = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", line)
        if found:
            match = float(found.group(1))
    if match is None:
        raise DataError(f"{log_path}: no total analysis time")
    return match


def report(folder, levels, vdd, settle, count):
    """`name = value` lines of the means and errors of a run that holds
    each level for settle + count clocks, read from its dout.txt."""
    time, (clock, dout) = read_real(Path(folder) / "dout.txt", 2)
    bits = sample_bits(time, clock, dout, vdd)
    means = segment_means(bits, len(levels), settle, count)
    lines = []
    for level, mean in zip(levels, means):
        name = level_name(level)
        lines.append(f"mean_{name} = {mean:.5f}")
        lines.append(f"err_{name}_pct = {error_pct(mean, level):.4f}")
    return lines
