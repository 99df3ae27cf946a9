# ============================================================================
# runs.py                 figures read from simulation output
# ============================================================================

import math
import re


class RunError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(" + NUMBER + r")\s*$")

# ngspice keeps going after these, so the log is searched for them
FAILURES = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bmeas\w*\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
]

# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------


def check_log(text, source):
    for line in text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                raise RunError(f"{source}: {line.strip()}")


def read_figures(text, names, source):
    """name = number lines; every name asked for must be there and finite."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{source} has no figure for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise RunError(f"{source} gives {name} = {figures[name]}")
    return {name: figures[name] for name in names}


# ----------------------------------------------------------------------------
# Noisy logic bench
# ----------------------------------------------------------------------------


def read_histogram(text, source):
    """result R COUNT lines and the calibration count, as shares of R."""
    counts = {}
    calibrations = None
    for line in text.strip().splitlines():
        if calibrations is not None:
            raise RunError(f"{source}: line after the calibration count: {line}")
        result = re.fullmatch(r"result (\d+) (\d+)", line.strip())
        total = re.fullmatch(r"calibrations = (\d+)", line.strip())
        if result:
            value, count = int(result.group(1)), int(result.group(2))
            if value > 127 or count == 0 or value in counts:
                raise RunError(f"{source}: bad result line: {line}")
            counts[value] = count
        elif total:
            calibrations = int(total.group(1))
        else:
            raise RunError(f"{source}: unparsed line: {line}")
    if calibrations is None:
        raise RunError(f"{source}: no calibration count")
    if calibrations == 0 or sum(counts.values()) != calibrations:
        raise RunError(f"{source}: results add up to {sum(counts.values())}, "
                       f"not {calibrations}")
    return {value: count / calibrations for value, count in sorted(counts.items())}


# ----------------------------------------------------------------------------
# Waveform table
# ----------------------------------------------------------------------------


def read_table(text, columns, source):
    """wrdata with vector names and one scale: a header, then numbers."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise RunError(f"{source} is empty")
    header = lines[0].split()
    if header != columns:
        raise RunError(f"{source} has columns {header}, not {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise RunError(f"{source} line {number} has {len(fields)} fields")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{source} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise RunError(f"{source} line {number} is not finite")
        if rows and row[0] <= rows[-1][0]:
            raise RunError(f"{source} line {number}: time does not increase")
        rows.append(row)
    if len(rows) < 2:
        raise RunError(f"{source} holds no waveform")
    return rows


def rising_crossings(times, values, level):
    crossings = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            crossings.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return crossings


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise RunError(f"time {time} is outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    fraction = (time - times[low]) / span if span > 0 else 0.0
    return values[low] + fraction * (values[high] - values[low])


def samples_at_edges(rows, due_times, tolerance):
    """OUT - VREF where CLK rises through half the supply, near each due time.

    rows are time, CLK, OUT, VREF, VDD.
    """
    times = [row[0] for row in rows]
    clock = [row[1] for row in rows]
    signal = [row[2] - row[3] for row in rows]
    supply = sorted(row[4] for row in rows)[len(rows) // 2]
    if supply <= 0:
        raise RunError("the supply is not positive")
    edges = rising_crossings(times, clock, supply / 2)
    samples = []
    for due in due_times:
        near = [edge for edge in edges if abs(edge - due) <= tolerance]
        if len(near) != 1:
            raise RunError(f"{len(near)} CLK rising edges near {due * 1e9:.2f} ns")
        samples.append(value_at(times, signal, near[0]))
    return samples
