"""Figures of the whole-circuit benches, from the waveforms that they leave in $SIGNOFF_DIR."""

import math
import os
import re
import sys
from pathlib import Path

from whirl.waveform import WaveformError, clock_figures, read_table, spread_pct

# Waveform columns
TIME = "time"
CLOCK = "v(clk)"
SUPPLY = "v(vdd)"
CURRENT = "i(vip)"
COLUMNS = (TIME, CLOCK, SUPPLY, CURRENT)

# Bench files
OSC_FILE = "osc.txt"
SUPPLY_FILES = "supply_*.txt"
TEMP_FILES = "temp_*.txt"
TEMP_NAME = re.compile(r"temp_(-?\d+(?:\.\d+)?)\.txt")

# Points of the sweeps
SUPPLY_POINTS = (1.62, 1.71, 1.8, 1.89, 1.98)
SUPPLY_REFERENCE = 1.8
SUPPLY_TOLERANCE = 0.01
TEMP_MINIMUM_POINTS = 6
TEMP_ENDS = (-40.0, 125.0)
TEMP_REFERENCE = 27.0


def measure(path):
    """Clock figures of one waveform file."""
    return clock_figures(read_table(path, COLUMNS), CLOCK, SUPPLY, CURRENT, TIME)


def osc(folder):
    figures = measure(Path(folder) / OSC_FILE)
    return {
        "freq_mhz": figures.freq_mhz,
        "duty_pct": figures.duty_pct,
        "swing_pct": figures.swing_pct,
        "power_uw": figures.power_uw,
    }


def supply(folder):
    paths = sorted(Path(folder).glob(SUPPLY_FILES))
    if len(paths) != len(SUPPLY_POINTS):
        raise WaveformError(f"{folder}: {len(paths)} supply waveforms where exactly {len(SUPPLY_POINTS)} are expected")

    # Each file is placed by the supply that it ends at
    frequencies = {}
    for path in paths:
        final = read_table(path, COLUMNS)[SUPPLY][-1]
        point = min(SUPPLY_POINTS, key=lambda volts: abs(volts - final))
        if abs(point - final) > SUPPLY_TOLERANCE:
            raise WaveformError(f"{path}: the supply ends at {final:.4g} V, which is none of the points {_listed(SUPPLY_POINTS)} V")
        if point in frequencies:
            raise WaveformError(f"{path}: a second waveform at {point:g} V")
        frequencies[point] = measure(path).freq_mhz

    missing = [volts for volts in SUPPLY_POINTS if volts not in frequencies]
    if missing:
        raise WaveformError(f"{folder}: no supply waveform at {_listed(missing)} V")
    figures = {"spread_pct": spread_pct(frequencies, SUPPLY_REFERENCE)}
    for volts in SUPPLY_POINTS:
        figures[f"freq_{_point_name(volts, 'v')}_mhz"] = frequencies[volts]
    return figures


def temp(folder):
    frequencies = {}
    for path in sorted(Path(folder).glob(TEMP_FILES)):
        found = TEMP_NAME.fullmatch(path.name)
        if not found:
            raise WaveformError(f"{path}: the name does not give a temperature in C")
        celsius = float(found[1])
        if celsius in frequencies:
            raise WaveformError(f"{path}: a second waveform at {celsius:g} C")
        frequencies[celsius] = measure(path).freq_mhz

    if len(frequencies) < TEMP_MINIMUM_POINTS:
        raise WaveformError(f"{folder}: {len(frequencies)} temperature waveforms where at least {TEMP_MINIMUM_POINTS} are expected")
    missing = [celsius for celsius in (*TEMP_ENDS, TEMP_REFERENCE) if celsius not in frequencies]
    if missing:
        raise WaveformError(f"{folder}: no temperature waveform at {_listed(missing)} C")
    outside = [celsius for celsius in frequencies if not TEMP_ENDS[0] <= celsius <= TEMP_ENDS[1]]
    if outside:
        raise WaveformError(f"{folder}: waveforms at {_listed(outside)} C lie outside {_listed(TEMP_ENDS, ' to ')} C")
    figures = {"spread_pct": spread_pct(frequencies, TEMP_REFERENCE)}
    for celsius in sorted(frequencies):
        figures[f"freq_{_point_name(celsius, 'p')}c_mhz"] = frequencies[celsius]
    return figures


BENCHES = {"osc": osc, "supply": supply, "temp": temp}


def _point_name(value, decimal):
    """1.62 as 1v62 (decimal v), -40 as m40."""
    return f"{value:g}".replace("-", "m").replace(".", decimal)


def _listed(values, joint=", "):
    return joint.join(f"{value:g}" for value in values)


def run_bench(program, benches, arguments):
    """Print the figures of one bench, read from its run folder, or fail with a reason."""
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: python3 -m {program} {'|'.join(benches)}", file=sys.stderr)
        return 2
    name = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program} {name}: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1

    try:
        figures = benches[name](Path(folder))
    except (WaveformError, OSError) as error:
        print(f"{program} {name} failed: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        if not math.isfinite(value):
            print(f"{program} {name} failed: {figure} is not finite", file=sys.stderr)
            return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(arguments):
    return run_bench("whirl.post", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
