"""Start-up and supply-step figures of the datasheet benches, from the clock waveforms in $SIGNOFF_DIR."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whirl.post import CLOCK, COLUMNS, CURRENT, SUPPLY, TIME, run_bench
from whirl.waveform import WaveformError, clock_figures, crossings, read_table

# Bench files
WAKE_FILE = "wake.txt"
STEP_FILE = "step.txt"

# The ramp ends where the supply reaches this share of its level
RAMP_END_SHARE = 0.999

# Tolerances on the period
STARTUP_TOLERANCE = 0.01
RECOVERY_TOLERANCE = 0.005

# Whole periods after the first rising edge that the first-period ratio needs
FIRST_PERIODS_MINIMUM = 8

# Settled windows of the step bench
SETTLED_SHARE = 0.4
SETTLED_MINIMUM_PERIODS = 8

# A step smaller than this is no step at all
STEP_MINIMUM = 0.02
STEP_EDGE_SHARE = 0.1


@dataclass
class StepResponse:
    change_pct: float
    recovery_periods: int
    shift_pct: float


def clock_edges(columns):
    """Rising clock edges at half the supply."""
    return crossings(columns[TIME], columns[CLOCK], columns[SUPPLY] / 2, rising=True)


def ramp_end(time, volts, level):
    """First time the supply reaches RAMP_END_SHARE of level."""
    found = crossings(time, volts, RAMP_END_SHARE * level, rising=True)
    if len(found) == 0:
        raise WaveformError(f"the supply never reaches {RAMP_END_SHARE:.1%} of {level:.4g} V")
    return found[0]


def settled_within(periods, final, tolerance):
    """Index of the first period from which every later one stays within tolerance of final.

    A period that merely passes through the band on its way would count as settled
    if the first one inside were taken, so the band must hold to the end.
    """
    outside = np.flatnonzero(np.abs(periods - final) > tolerance * final)
    return int(outside[-1]) + 1 if len(outside) else 0


def startup(columns):
    """Time from the end of the supply ramp to the first period that stays within STARTUP_TOLERANCE of the final one, and the final frequency."""
    time, volts = columns[TIME], columns[SUPPLY]
    up = ramp_end(time, volts, volts[-1])
    freq_mhz = clock_figures(columns, CLOCK, SUPPLY, CURRENT, TIME).freq_mhz
    final = 1e-6 / freq_mhz

    edges = clock_edges(columns)
    edges = edges[edges >= up]
    periods = np.diff(edges)
    first = settled_within(periods, final, STARTUP_TOLERANCE)
    if first >= len(periods):
        raise WaveformError(f"the clock period never stays within {STARTUP_TOLERANCE:.0%} of its final {final * 1e9:.4g} ns")
    return (edges[first] - up) * 1e6, freq_mhz


def first_period_ratio(columns):
    """Shortest period from the first whole period after the first rising edge, over the final period.

    The periods run from falling edge to falling edge, starting at the first fall after the
    first rise that follows the ramp. The first high phase, which only a clean start of the
    clock would lengthen, is thereby left out, and every later phase is counted.
    """
    time, volts = columns[TIME], columns[SUPPLY]
    up = ramp_end(time, volts, volts[-1])
    final = 1e-6 / clock_figures(columns, CLOCK, SUPPLY, CURRENT, TIME).freq_mhz

    rises = clock_edges(columns)
    rises = rises[rises >= up]
    if len(rises) == 0:
        raise WaveformError("the clock never rises after the end of the supply ramp")
    falls = crossings(time, columns[CLOCK], volts / 2, rising=False)
    falls = falls[falls > rises[0]]
    periods = np.diff(falls)
    if len(periods) < FIRST_PERIODS_MINIMUM:
        raise WaveformError(f"{len(periods)} whole periods after the first rising edge, at least {FIRST_PERIODS_MINIMUM} are needed")
    return float(periods.min() / final)


def step_times(time, volts):
    """Ramp end and the starts of the step up and the step down, all from the supply."""
    base = volts[-1]
    height = volts.max() - base
    if height < STEP_MINIMUM:
        raise WaveformError(f"the supply rises only {height * 1e3:.3g} mV above its final {base:.4g} V, so there is no step")

    middle = base + height / 2
    ups = crossings(time, volts, middle, rising=True)
    downs = crossings(time, volts, middle, rising=False)
    if len(ups) != 1 or len(downs) != 1 or not ups[0] < downs[0]:
        raise WaveformError(f"the supply crosses the middle of its step {len(ups)} times up and {len(downs)} times down, where one step up and then one down are expected")

    # Each step starts where the supply has left its level by STEP_EDGE_SHARE of the height
    leaving_up = crossings(time, volts, base + STEP_EDGE_SHARE * height, rising=True)
    leaving_down = crossings(time, volts, base + (1 - STEP_EDGE_SHARE) * height, rising=False)
    up_start = leaving_up[leaving_up <= ups[0]][-1]
    down_start = leaving_down[leaving_down <= downs[0]][-1]
    return ramp_end(time, volts, base), up_start, down_start


def settled_period(edges, start, stop, where):
    """Mean period over the whole periods in the last SETTLED_SHARE of start to stop."""
    window = stop - SETTLED_SHARE * (stop - start)
    inside = edges[(edges >= window) & (edges <= stop)]
    periods = np.diff(inside)
    if len(periods) < SETTLED_MINIMUM_PERIODS:
        raise WaveformError(f"{len(periods)} whole periods {where}, at least {SETTLED_MINIMUM_PERIODS} are needed")
    mean = float(np.mean(periods))
    spread = np.max(np.abs(periods - mean)) / mean
    if spread > RECOVERY_TOLERANCE:
        raise WaveformError(f"the period has not settled {where}: it runs {spread:.2%} from its mean, more than {RECOVERY_TOLERANCE:.1%}")
    return mean


def response(edges, start, stop, before, after):
    """Largest change from before, periods until the band around after holds, and the shift from before to after."""
    ends = edges[1:]
    periods = np.diff(edges)[(ends > start) & (ends <= stop)]
    if len(periods) == 0:
        raise WaveformError(f"no clock period ends between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    changes = (periods - before) / before * 100
    change = float(changes[np.argmax(np.abs(changes))])
    recovery = settled_within(periods, after, RECOVERY_TOLERANCE)
    return StepResponse(change, recovery, (after - before) / before * 100)


def step_responses(columns):
    """Responses to the step up and the step down."""
    time, volts = columns[TIME], columns[SUPPLY]
    up, up_start, down_start = step_times(time, volts)
    edges = clock_edges(columns)

    settled = settled_period(edges, up, up_start, "before the step up")
    raised = settled_period(edges, up_start, down_start, "before the step down")
    restored = settled_period(edges, down_start, time[-1], "at the end of the record")
    return (
        response(edges, up_start, down_start, settled, raised),
        response(edges, down_start, time[-1], raised, restored),
    )


def wake(folder):
    columns = read_table(Path(folder) / WAKE_FILE, COLUMNS)
    startup_us, freq_mhz = startup(columns)
    return {"startup_us": startup_us, "freq_mhz": freq_mhz, "first_period_ratio": first_period_ratio(columns)}


def step(folder):
    columns = read_table(Path(folder) / STEP_FILE, COLUMNS)
    figures = {}
    for name, result in zip(("up", "down"), step_responses(columns)):
        figures[f"{name}_change_pct"] = result.change_pct
        figures[f"{name}_recovery_periods"] = result.recovery_periods
        figures[f"{name}_shift_pct"] = result.shift_pct
    return figures


BENCHES = {"wake": wake, "step": step}


def main(arguments):
    return run_bench("whirl.response", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
