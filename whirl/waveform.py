"""Reading ngspice wrdata tables and measuring a clock in them."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MINIMUM_ROWS = 10
WINDOW_SHARE = 0.4
MINIMUM_PERIODS = 8

# A steady clock repeats its period to far better than this, so a wider spread
# means a glitch at the threshold or a loop that has not settled.
PERIOD_TOLERANCE = 0.1


class WaveformError(ValueError):
    pass


@dataclass
class ClockFigures:
    freq_mhz: float
    duty_pct: float
    swing_pct: float
    power_uw: float
    periods: int
    start: float
    stop: float


def read_table(path, wanted=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    text = path.read_text(errors="replace")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: the waveform file is empty")

    # Header
    names = lines[0][1].split()
    if all(_is_number(name) for name in names):
        raise WaveformError(f"{path}: the first line holds numbers, not a header of vector names")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: the header repeats a vector name")
    missing = [name for name in wanted if name not in names]
    if missing:
        raise WaveformError(f"{path}: the header has no column {', '.join(missing)} (it has {' '.join(names)})")

    # ngspice ends every row with a newline. Without one the last number may be
    # cut short and still parse, so the whole file is refused.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: the last line has no end, so the file is truncated")
    rows, numbers = [], []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields where the header names {len(names)}, so the file is truncated or garbled")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}: line {number} has a field that is not a number: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}: line {number} has a value that is not finite")
        rows.append(row)
        numbers.append(number)
    if len(rows) < MINIMUM_ROWS:
        raise WaveformError(f"{path}: too few rows ({len(rows)}, at least {MINIMUM_ROWS} are needed)")

    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    time = columns.get("time", table[:, 0])
    steps = np.diff(time)
    if np.any(steps <= 0):
        where = numbers[int(np.argmax(steps <= 0)) + 1]
        raise WaveformError(f"{path}: the time axis does not increase at line {where}")
    return columns


def crossings(time, values, level, rising=True):
    """Times where values cross level (a number or an array like values), interpolated linearly."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) - np.asarray(level, dtype=float)
    before, after = above[:-1], above[1:]

    # A sample exactly on the level counts as high, so each edge is found once
    if rising:
        found = np.flatnonzero((before < 0) & (after >= 0))
    else:
        found = np.flatnonzero((before >= 0) & (after < 0))

    share = -before[found] / (after[found] - before[found])
    return time[found] + share * (time[found + 1] - time[found])


def average(time, values, start, stop):
    """Time-weighted mean of values between start and stop, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window {start:.6g} to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return area / (stop - start)


def clock_figures(columns, clock="v(clk)", supply="v(vdd)", current="i(vip)", time="time",
                  share=WINDOW_SHARE, minimum_periods=MINIMUM_PERIODS):
    """Frequency, duty, swing and power of the clock over the whole periods in the last share of the record."""
    for name in (time, clock, supply, current):
        if name not in columns:
            raise WaveformError(f"the waveform has no column {name}")
    moment = columns[time]
    signal = columns[clock]
    volts = columns[supply]

    # Window
    window_start = moment[-1] - share * (moment[-1] - moment[0])
    half = volts / 2
    rises = crossings(moment, signal, half, rising=True)
    falls = crossings(moment, signal, half, rising=False)
    rises = rises[rises >= window_start]
    periods = len(rises) - 1
    if periods < minimum_periods:
        raise WaveformError(f"no steady oscillation: {max(periods, 0)} whole periods in the last {share:.0%} of the record, at least {minimum_periods} are needed")
    start, stop = rises[0], rises[-1]

    # Periods and high times
    lengths = np.diff(rises)
    middle = np.median(lengths)
    if np.any(np.abs(lengths - middle) > PERIOD_TOLERANCE * middle):
        raise WaveformError(f"no steady oscillation: the periods run from {lengths.min() * 1e9:.4g} to {lengths.max() * 1e9:.4g} ns")
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        between = falls[(falls > begin) & (falls < end)]
        if len(between) != 1:
            raise WaveformError(f"no steady oscillation: {len(between)} falling edges in the period at {begin * 1e9:.6g} ns")
        highs.append(between[0] - begin)

    # Figures
    freq_mhz = periods / (stop - start) / 1e6
    duty_pct = float(np.mean(np.array(highs) / lengths)) * 100
    inside = signal[(moment >= start) & (moment <= stop)]
    mean_supply = average(moment, volts, start, stop)
    if mean_supply <= 0:
        raise WaveformError(f"the mean of {supply} over the measured periods is {mean_supply:.4g} V")
    swing_pct = (inside.max() - inside.min()) / mean_supply * 100
    power_uw = average(moment, volts * -columns[current], start, stop) * 1e6
    return ClockFigures(freq_mhz, duty_pct, swing_pct, power_uw, periods, start, stop)


def spread_pct(values, reference):
    """Peak-to-peak spread of values (a dict by point) in percent of the value at the reference point."""
    if reference not in values:
        raise WaveformError(f"the reference point {reference} is missing (there are {', '.join(map(str, values)) or 'none'})")
    numbers = list(values.values())
    if not all(math.isfinite(number) for number in numbers):
        raise WaveformError("a value of the spread is not finite")
    if values[reference] <= 0:
        raise WaveformError(f"the value at the reference point {reference} is {values[reference]:.6g}, not positive")
    return (max(numbers) - min(numbers)) / values[reference] * 100


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
