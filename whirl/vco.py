"""Figures of whirl_vco's benches, from the waveforms that they leave in $SIGNOFF_DIR."""

import sys
from pathlib import Path

import numpy as np

from whirl.post import CLOCK, COLUMNS, SUPPLY, TIME, osc, run_bench
from whirl.response import clock_edges, settled_within
from whirl.trim import TARGET_MHZ
from whirl.waveform import WaveformError, crossings, read_table

# vctrl range
LOW = 0.2
MIDDLE = 0.5
TOP = 0.8

# Bench files
RING_FILE = "ring.txt"
STEP_FILE = "vstep.txt"

# Ring outputs
RING_COLUMNS = (TIME, "v(xdut.outp)", "v(xdut.outn)", SUPPLY)
RING_SHARE = 0.4

# Control input of the step bench
CONTROL = "v(vctrl)"
STEP_COLUMNS = (*COLUMNS, CONTROL)
STEP_MINIMUM = 0.01
SETTLE_DELAY = 1e-6
SETTLE_TOLERANCE = 0.01
SETTLED_WINDOW = 1.2e-6
SETTLED_MINIMUM_PERIODS = 8
CHANGE_MINIMUM_PCT = 1.0


def ring_swing_mv(columns):
    """The smaller of the two ring outputs' peak-to-peak swings over the last RING_SHARE of the record."""
    time = columns[TIME]
    inside = time >= time[-1] - RING_SHARE * (time[-1] - time[0])
    swings = [np.ptp(columns[name][inside]) for name in RING_COLUMNS[1:3]]
    return float(min(swings)) * 1e3


def vco_osc(folder):
    figures = osc(folder)
    figures["ring_swing_mv"] = ring_swing_mv(read_table(Path(folder) / RING_FILE, RING_COLUMNS))
    return figures


def step_time(time, control):
    """Where vctrl crosses the middle of its one step."""
    low, high = control[0], control[-1]
    if abs(high - low) < STEP_MINIMUM:
        raise WaveformError(f"vctrl moves only {abs(high - low) * 1e3:.3g} mV, so there is no step")
    found = crossings(time, control, (low + high) / 2, rising=high > low)
    if len(found) != 1:
        raise WaveformError(f"vctrl crosses the middle of its step {len(found)} times, where once is expected")
    return found[0]


def mean_period(edges, start, stop, where):
    """Mean of the whole periods between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    periods = np.diff(inside)
    if len(periods) < SETTLED_MINIMUM_PERIODS:
        raise WaveformError(f"{len(periods)} whole periods {where}, at least {SETTLED_MINIMUM_PERIODS} are needed")
    return float(np.mean(periods))


def control_step(columns):
    """Period change of the step, its error 1 us after the step, and the time until it stays within 1 %."""
    time = columns[TIME]
    moment = step_time(time, columns[CONTROL])
    edges = clock_edges(columns)
    if time[-1] - moment < SETTLE_DELAY + SETTLED_WINDOW:
        raise WaveformError(f"the record ends {(time[-1] - moment) * 1e6:.3g} us after the step, too soon to judge it")

    before = mean_period(edges, moment - SETTLED_WINDOW, moment, "in the 1.2 us before the step")
    final = mean_period(edges, time[-1] - SETTLED_WINDOW, time[-1], "in the last 1.2 us")
    change_pct = (final - before) / before * 100
    if abs(change_pct) < CHANGE_MINIMUM_PCT:
        raise WaveformError(f"the step moves the period by {change_pct:.3g} %, too little to judge its settling")

    # Periods that start after the step
    starts = edges[:-1]
    periods = np.diff(edges)
    after = starts >= moment
    late = after & (starts >= moment + SETTLE_DELAY)
    if not np.any(late):
        raise WaveformError("no clock period starts a microsecond after the step")
    error_pct = float(np.max(np.abs(periods[late] - final)) / final * 100)
    figures = {"change_pct": change_pct, "error_pct": error_pct}

    # A period that never settles leaves error_pct to fail its row
    first = settled_within(periods[after], final, SETTLE_TOLERANCE)
    if first < np.count_nonzero(after):
        figures["settle_us"] = (starts[after][first] - moment) * 1e6
    return figures


def vstep(folder):
    return control_step(read_table(Path(folder) / STEP_FILE, STEP_COLUMNS))


def spare_pct(low_mhz, high_mhz, target=TARGET_MHZ):
    """How far the range's ends lie beyond the target, each in percent of the target."""
    return (target - low_mhz) / target * 100, (high_mhz - target) / target * 100


def gains(points):
    """df/dvctrl between neighbouring points of a sweep, a dict of MHz by volts, in MHz/V."""
    volts = sorted(points)
    if len(volts) < 3:
        raise WaveformError(f"a sweep of {len(volts)} points has too few to judge its gain")
    return [(points[b] - points[a]) / (b - a) for a, b in zip(volts[:-1], volts[1:])]


def control_for(points, target=TARGET_MHZ):
    """The vctrl at which a monotonic sweep reaches target, by linear interpolation."""
    volts = sorted(points)
    freqs = [points[v] for v in volts]
    if any(b <= a for a, b in zip(freqs[:-1], freqs[1:])):
        raise WaveformError("the sweep is not monotonic, so no single vctrl gives the target")
    if not freqs[0] <= target <= freqs[-1]:
        raise WaveformError(f"{target:g} MHz lies outside the sweep's {freqs[0]:.4g} to {freqs[-1]:.4g} MHz")
    return float(np.interp(target, freqs, volts))


BENCHES = {"osc": vco_osc, "vstep": vstep}


def main(arguments):
    return run_bench("whirl.vco", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
