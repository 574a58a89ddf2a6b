#!/usr/bin/env python3
"""Datasheet plots of a signoff run, and a table of the figures they were drawn from."""

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

# The script runs from doc/, so the package at the project's root is not on the path by itself.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl import post, response, trim  # noqa: E402
from whirl.waveform import WaveformError, read_table  # noqa: E402

DEFAULT_RUN = Path("build/signoff/whirl")
DEFAULT_BENCHES = Path("build/datasheet")
DEFAULT_UNCOMPENSATED = Path("build/datasheet_off")
OUTPUT = ROOT / "doc"

# Corners and sweep points of the run
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TYPICAL = "tt"
TRIM_CORNERS = ("tt", "ss", "ff")
SUPPLY_TEMPS = (-40, 125)
TEMPS = (-40, -10, 27, 60, 90, 125)
NOMINAL_FOLDER = "{corner}_temp_27_vdd_1.8"
RESIDUAL_FOLDER = "{corner}_temp_27.0_vdd_1.8"
SUPPLY_FOLDER = "{corner}_temp_{temp}_vdd_1.8"
SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)")

# Files of a run
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TRIM_COLUMNS = ("code", "freq_mhz")
BLOCKS = ["whirl_bias", "whirl_opamp", "whirl_core", "whirl_conv", "whirl_tempco"]
EXTRACTED_MARK = "* {cell}, extracted by Magic"

# Lines of the files
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
WHERE = re.compile(r"^(\w+)(?: sample (\d+)|((?: \w+=\S+)+))?(?:, (.+))?$")
RUN_HEADER = re.compile(r"^\* run at (\w+), ")

# Plots, 600 x 400 pixels
SIZE = (6, 4)
DPI = 100
TEMP_STYLES = {-40: "-", 125: "--"}

# tt, sf and fs lie within 0.7 % of each other, so each corner has its own marker
MARKERS = dict(zip(CORNERS, "osD^v"))

WAKE_FIGURES = ("startup_us", "freq_mhz")
STEP_FIGURES = tuple(f"{name}_{figure}" for name in ("up", "down") for figure in ("change_pct", "recovery_periods", "shift_pct"))


class DatasheetError(Exception):
    pass


@dataclass
class Entry:
    row: str
    corner: str
    sample: int | None
    condition: str
    value: float
    unit: str

    @property
    def place(self):
        return self.corner if self.sample is None else f"{self.corner} sample {self.sample}"


@dataclass
class Summary:
    row: str
    condition: str
    unit: str
    minimum: float
    minimum_at: str
    typical: float
    typical_at: str
    maximum: float
    maximum_at: str


# Readers

def _text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise DatasheetError(f"{path}: the file is empty")

    # Every writer ends its last line, so a file without that end was cut short
    if not text.endswith("\n"):
        raise DatasheetError(f"{path}: the last line has no end, so the file is truncated")
    return text


def _number(text, path, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: {where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {where}: {text} is not finite")
    return value


def read_figures(path, wanted):
    """Figures of a post.log, each on a line 'name = number'."""
    figures = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        found = FIGURE_LINE.fullmatch(line.strip())
        if not found:
            raise DatasheetError(f"{path}: line {number} is not 'name = number': {line.strip()[:80]}")
        name, value = found.groups()
        if name in figures:
            raise DatasheetError(f"{path}: line {number} repeats {name}")
        figures[name] = _number(value, path, f"line {number}")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def read_columns(path, wanted):
    """Rows of a table with a header of column names, such as trim_search.txt, by column."""
    lines = [(number, line.split()) for number, line in enumerate(_text(path).splitlines(), start=1) if line.strip()]
    names = lines[0][1]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise DatasheetError(f"{path}: the header has no column {', '.join(missing)} (it has {' '.join(names)})")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: a header and no rows")

    columns = {name: [] for name in names}
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields where the header names {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(_number(field, path, f"line {number}"))
    return {name: np.array(values) for name, values in columns.items()}


def read_codes(path):
    """Frequency by trim code, from a table with columns code and freq_mhz."""
    columns = read_columns(path, TRIM_COLUMNS)
    codes = columns["code"]
    if not all(code == int(code) and code in trim.CODES for code in codes):
        raise DatasheetError(f"{path}: a code is not one of {trim.CODES.start} to {trim.CODES.stop - 1}")
    if len(set(codes)) != len(codes):
        raise DatasheetError(f"{path}: a code appears twice")
    order = np.argsort(codes)
    return codes[order].astype(int), columns["freq_mhz"][order]


def parse_where(where, path, number):
    """Corner, sample and condition of a values.csv place, such as 'ss temp=-40 vdd=1.8'."""
    found = WHERE.fullmatch(where)
    if not found:
        raise DatasheetError(f"{path}: line {number}: can't read the place {where!r}")
    corner, sample, pairs, statistic = found.groups()
    condition = " ".join(part for part in ((pairs or "").strip(), statistic or "") if part)
    return corner, None if sample is None else int(sample), condition


def read_values(path):
    """Entries of values.csv, one a line."""
    lines = _text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is {','.join(header)}, not {','.join(VALUES_HEADER)}")
    entries = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields where {len(VALUES_HEADER)} are expected")
        row, where, value, unit, _ = fields
        if not row:
            raise DatasheetError(f"{path}: line {number} names no row")
        corner, sample, condition = parse_where(where, path, number)
        entries.append(Entry(row, corner, sample, condition, _number(value, path, f"line {number}"), unit))
    if not entries:
        raise DatasheetError(f"{path}: a header and no values")
    return entries


def summarize(entries, path="values.csv"):
    """Least, typical and greatest value of each row and condition, with where each falls.

    Typical is the tt value, or the mean where the row holds only mismatch samples.
    """
    groups = {}
    for entry in entries:
        groups.setdefault((entry.row, entry.condition), []).append(entry)

    summaries = []
    for (row, condition), group in groups.items():
        name = " ".join(part for part in (row, condition) if part)
        units = {entry.unit for entry in group}
        if len(units) != 1:
            raise DatasheetError(f"{path}: row {name} has the units {', '.join(sorted(units))}")
        places = [entry.place for entry in group]
        repeated = {place for place in places if places.count(place) > 1}
        if repeated:
            raise DatasheetError(f"{path}: row {name} has two values at {', '.join(sorted(repeated))}")

        least = min(group, key=lambda entry: entry.value)
        greatest = max(group, key=lambda entry: entry.value)
        typical = [entry for entry in group if entry.corner == TYPICAL and entry.sample is None]
        samples = [entry for entry in group if entry.corner == TYPICAL and entry.sample is not None]
        if typical:
            middle, middle_at = typical[0].value, TYPICAL
        elif samples:
            middle, middle_at = float(np.mean([entry.value for entry in samples])), f"mean of {len(samples)} samples"
        else:
            raise DatasheetError(f"{path}: row {name} has no value at {TYPICAL}")
        summaries.append(Summary(row, condition, units.pop(), least.value, least.place, middle, middle_at,
                                 greatest.value, greatest.place))
    return summaries


def sample_numbers(entries, path="values.csv"):
    numbers = sorted({entry.sample for entry in entries if entry.sample is not None})
    if not numbers:
        raise DatasheetError(f"{path}: no mismatch samples")
    return numbers


def core_of(cells):
    """How the run simulated the blocks, from the cells file that a bench ran."""
    lines = _text(cells).splitlines()
    extracted = [cell for cell in BLOCKS if EXTRACTED_MARK.format(cell=cell) in lines]
    if extracted == BLOCKS:
        return "every block extracted"
    return "extracted core" if "whirl_core" in extracted else "schematic core"


def run_name(folder):
    """The command that made a full run, from its report."""
    report = Path(folder) / "report.json"
    try:
        name = json.loads(_text(report))["name"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{report}: no run name can be read") from None
    return f"signoff run signoff/{name}.toml"


def corner_of(deck):
    """The corner that a bench's deck ran at, from its first line."""
    found = RUN_HEADER.match(_text(deck).splitlines()[0])
    if not found:
        raise DatasheetError(f"{deck}: the first line does not name the corner")
    return found[1]


# Sweeps of the run

def supply_sweeps(spec):
    """Frequency against supply, by corner and temperature."""
    names = [f"freq_{post._point_name(volts, 'v')}_mhz" for volts in post.SUPPLY_POINTS]
    sweeps = {}
    for corner in CORNERS:
        for temp in SUPPLY_TEMPS:
            path = spec / "supply" / SUPPLY_FOLDER.format(corner=corner, temp=temp) / "post.log"
            figures = read_figures(path, names)
            sweeps[corner, temp] = np.array([figures[name] for name in names])
    return np.array(post.SUPPLY_POINTS), sweeps


def temp_sweeps(spec, bench="temp", folder=NOMINAL_FOLDER):
    """Frequency against temperature at 1.8 V, by corner."""
    names = [f"freq_{post._point_name(celsius, 'p')}c_mhz" for celsius in TEMPS]
    sweeps = {}
    for corner in CORNERS:
        path = spec / bench / folder.format(corner=corner) / "post.log"
        figures = read_figures(path, names)
        sweeps[corner] = np.array([figures[name] for name in names])
    return np.array(TEMPS), sweeps


def mismatch_samples(spec, numbers):
    """Frequency and duty of each mismatch sample at tt."""
    folder = spec / "osc"
    found = {int(match[1]) for path in folder.glob("tt_sample_*") if (match := SAMPLE_FOLDER.fullmatch(path.name))}
    extra = sorted(found - set(numbers))
    if extra:
        raise DatasheetError(f"{folder}: sample folders {', '.join(map(str, extra))} have no values in values.csv")
    frequency, duty = [], []
    for number in numbers:
        figures = read_figures(folder / f"tt_sample_{number}" / "post.log", ("freq_mhz", "duty_pct"))
        frequency.append(figures["freq_mhz"])
        duty.append(figures["duty_pct"])
    return np.array(frequency), np.array(duty)


def trim_points(spec, residual_spec=None):
    """Tried codes of each trim search, and the model's codes at 1.8 V and 27 C from the residual run.

    The model bench of the full run works at each corner's own supply and temperature, so only
    the residual run's model shares the trim search's 1.8 V and 27 C.
    """
    searches, models = {}, {}
    for corner in TRIM_CORNERS:
        searches[corner] = read_codes(spec / "trim" / NOMINAL_FOLDER.format(corner=corner) / "trim_search.txt")
        if residual_spec is not None:
            models[corner] = read_codes(residual_spec / "model" / RESIDUAL_FOLDER.format(corner=corner) / "model_codes.txt")
    return searches, models


def step_record(spec):
    """Periods of the step bench against time, and the supply."""
    path = spec / "step" / TYPICAL / response.STEP_FILE
    try:
        columns = read_table(path, post.COLUMNS)
        edges = response.clock_edges(columns)
        response.step_times(columns[post.TIME], columns[post.SUPPLY])
    except WaveformError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if len(edges) < 2:
        raise DatasheetError(f"{path}: fewer than two clock edges")
    return edges, np.diff(edges), columns


# Plots

def _figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_supply(volts, sweeps, title, path):
    figure, axes = _figure()
    for index, corner in enumerate(CORNERS):
        for temp in SUPPLY_TEMPS:
            axes.plot(volts, sweeps[corner, temp], TEMP_STYLES[temp], marker=MARKERS[corner], markersize=4,
                      fillstyle="none", color=f"C{index}", label=f"{corner} {temp} C")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Frequency against supply, code 8\n{title}", fontsize=9)
    axes.legend(fontsize=7, ncol=2, loc="center right")
    return _save(figure, path)


def relative_pct(celsius, sweep):
    """Each point's departure from the 27 C point, in percent."""
    reference = sweep[list(celsius).index(27)]
    return (sweep / reference - 1) * 100


def plot_temp(celsius, sweeps, title, path, uncompensated=None):
    figure, axes = _figure()
    for index, corner in enumerate(CORNERS):
        axes.plot(celsius, relative_pct(celsius, sweeps[corner]), marker=MARKERS[corner], markersize=4,
                  fillstyle="none", color=f"C{index}", label=corner)
        if uncompensated is not None:
            axes.plot(celsius, relative_pct(celsius, uncompensated[corner]), "--", marker=MARKERS[corner],
                      markersize=3, fillstyle="none", color=f"C{index}", alpha=0.6,
                      label=f"{corner}, compensation off")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency against 27 C (%)")
    axes.set_title(f"Frequency against temperature, code 8, 1.8 V\n{title}", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    return _save(figure, path)


def plot_mismatch(frequency, duty, title, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axes, values, label in ((left, frequency, "frequency (MHz)"), (right, duty, "duty cycle (%)")):
        axes.hist(values, bins=10, color="C0", edgecolor="white")
        axes.grid(True, color="0.85", linewidth=0.6)
        axes.set_axisbelow(True)
        axes.set_xlabel(label)
        axes.set_ylabel("samples")
        axes.tick_params(labelsize=8)
        axes.xaxis.set_major_locator(MaxNLocator(5))
    figure.suptitle(f"{len(duty)} mismatch samples at tt, code 8\n{title}", fontsize=9)
    return _save(figure, path)


def plot_trim(searches, models, title, path):
    figure, axes = _figure()
    for index, corner in enumerate(TRIM_CORNERS):
        codes, frequency = searches[corner]
        axes.plot(codes, frequency, "o", color=f"C{index}", label=f"{corner}, codes the search tried")
        if corner in models:
            codes, frequency = models[corner]
            axes.plot(codes, frequency, "-", color=f"C{index}", linewidth=1, label=f"{corner}, model")
    axes.axhline(trim.TARGET_MHZ, color="0.4", linestyle=":", linewidth=1, label=f"target {trim.TARGET_MHZ} MHz")
    axes.set_xlim(trim.CODES.start - 0.5, trim.CODES.stop - 0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Frequency against trim code, 1.8 V, 27 C\n{title}", fontsize=9)
    axes.legend(fontsize=7)
    return _save(figure, path)


def plot_step(edges, periods, columns, title, path):
    volts = columns[post.SUPPLY]
    height = volts.max() - volts[-1]
    figure, axes = _figure()
    axes.plot(edges[1:] * 1e6, periods * 1e9, marker="o", markersize=2, linewidth=0.8, color="C0")
    axes.set_xlabel("time at the end of the period (us)")
    axes.set_ylabel("clock period (ns)", color="C0")

    # The ramp from 0 V would flatten the step on an automatic scale
    supply = axes.twinx()
    supply.plot(columns[post.TIME] * 1e6, volts, color="0.5", linewidth=0.8)
    supply.set_ylim(volts[-1] - height, volts.max() + height)
    supply.set_ylabel("supply (V)", color="0.4")
    axes.set_title(f"Supply step of {height * 1e3:.0f} mV up and down, code 8\n{title}", fontsize=9)
    return _save(figure, path)


# Table

def _format(value):
    return f"{value:.5g}"


def markdown(summaries, drawn, benches):
    lines = [
        "| row | condition | unit | minimum | at | typical | at | maximum | at |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for item in summaries:
        lines.append(f"| {item.row} | {item.condition} | {item.unit} | {_format(item.minimum)} | {item.minimum_at} "
                     f"| {_format(item.typical)} | {item.typical_at} | {_format(item.maximum)} | {item.maximum_at} |")
    lines += ["", "| plot | drawn from | least | greatest |", "|---|---|---|---|"]
    for name, source, values, unit in drawn:
        lines.append(f"| {name} | {source} | {_format(np.min(values))} {unit} | {_format(np.max(values))} {unit} |")
    if benches:
        lines += ["", "| bench figure | value | run |", "|---|---|---|"]
        for name, value, where in benches:
            lines.append(f"| {name} | {_format(value)} | {where} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots of a signoff run.")
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN)
    parser.add_argument("--benches", type=Path, default=DEFAULT_BENCHES,
                        help="run of sizing/datasheet.toml, drawn when the folder exists")
    parser.add_argument("--uncompensated", type=Path, default=DEFAULT_UNCOMPENSATED,
                        help="run of the temp_off bench of sizing/datasheet.toml, drawn when the folder exists")
    parser.add_argument("--residual", type=Path,
                        help="run of sizing/residual.toml, whose model draws the trim curves")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)

    try:
        if not options.run.is_dir():
            raise DatasheetError(f"{options.run}: no such run folder. `signoff run signoff/whirl.toml` makes it.")
        spec = options.run / "spec"
        values = spec / "values.csv"
        entries = read_values(values)
        summaries = summarize(entries, values)
        title = f"{run_name(options.run)}, {core_of(spec / 'osc' / TYPICAL / 'cells.spice')}"

        volts, supply = supply_sweeps(spec)
        celsius, temperature = temp_sweeps(spec)
        uncompensated = None
        if options.uncompensated.exists():
            # signoff sim names the folder from its --at values, as the residual run's are named
            uncompensated = temp_sweeps(options.uncompensated / "spec", "temp_off", RESIDUAL_FOLDER)[1]
        frequency, duty = mismatch_samples(spec, sample_numbers(entries, values))
        residual_spec = None
        if options.residual is not None:
            if not options.residual.is_dir():
                raise DatasheetError(f"{options.residual}: no such run folder. `make residual` makes it.")
            residual_spec = options.residual / "spec"
        searches, models = trim_points(spec, residual_spec)

        step = None
        benches = []
        if options.benches.exists():
            bench_spec = options.benches / "spec"
            step_deck = bench_spec / "step" / TYPICAL / "run.sp"
            step = step_record(bench_spec)
            step_title = (f"signoff sim sizing/datasheet.toml step at {corner_of(step_deck)}, "
                          f"{core_of(bench_spec / 'step' / TYPICAL / 'cells.spice')}")
            for bench, names in (("wake", WAKE_FIGURES), ("step", STEP_FIGURES)):
                log = bench_spec / bench / TYPICAL / "post.log"
                figures = read_figures(log, names)
                where = corner_of(bench_spec / bench / TYPICAL / "run.sp")
                benches += [(f"{bench}.{name}", figures[name], where) for name in names]
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    written = [
        plot_supply(volts, supply, title, options.out / "datasheet_supply.png"),
        plot_temp(celsius, temperature, title, options.out / "datasheet_temperature.png", uncompensated),
        plot_mismatch(frequency, duty, title, options.out / "datasheet_mismatch.png"),
        plot_trim(searches, models, title, options.out / "datasheet_trim.png"),
    ]
    drawn = [
        ("frequency against supply", "supply post.log, 10 sweeps", np.concatenate(list(supply.values())), "MHz"),
        ("frequency against temperature", "temp post.log, 5 sweeps", np.concatenate(list(temperature.values())), "MHz"),
        ("mismatch frequency", f"osc post.log, {len(frequency)} samples", frequency, "MHz"),
        ("mismatch duty", f"osc post.log, {len(duty)} samples", duty, "%"),
    ]
    if uncompensated is not None:
        drawn.append(("frequency against temperature, compensation off", "temp_off post.log, 5 sweeps",
                      np.concatenate(list(uncompensated.values())), "MHz"))
    for corner in TRIM_CORNERS:
        drawn.append((f"trim search {corner}", f"trim_search.txt, {len(searches[corner][0])} codes", searches[corner][1], "MHz"))
        if corner in models:
            drawn.append((f"trim model {corner}", f"model_codes.txt, {len(models[corner][0])} codes", models[corner][1], "MHz"))
    if step is not None:
        written.append(plot_step(*step, step_title, options.out / "datasheet_step.png"))
        drawn.append(("supply step", f"step.txt, {len(step[1])} periods", step[1] * 1e9, "ns"))

    print(markdown(summaries, drawn, benches))
    print()
    print(f"Model curves: {', '.join(models) or 'none'}. Written: {', '.join(path.name for path in written)}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
