"""Period-jitter estimate of the ring, from .noise of one stage held at its crossing.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
figure is an estimate and is labelled as one wherever it is printed.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whirl import spice
from whirl.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

BOLTZMANN = 1.380649e-23
KELVIN_AT_ZERO_CELSIUS = 273.15

# four stages, each output crosses twice a period
EDGES_PER_PERIOD = 8

# The node's RC has cut the density by 1e4 in power a hundred poles up.
POLE_MULTIPLE = 100

SWEEP_START = 1e3
SWEEP_STOP = 10e9
POINTS_PER_DECADE = 40

# res_high_po strip of the fixed load section
STRIP_WIDTH = 1.41
STRIP_LENGTH = 24.07
STRIP_CURRENT = 10e-6
RESISTOR_TOLERANCE = 0.1

# crossing and loop checks
CROSSING_TOLERANCE = 0.05
LOOP_TOLERANCE = 0.005
HEADER_VDD_TOLERANCE = 0.001

# The stage under test, with its loads' compensation driven by a whirl_tempco on the same tail gate
STAGE = "xstage vdd 0 inp inn outp outn vtail trim_n0 trim_n1 trim_n2 trim_n3 vcomp whirl_stage"

NOISE_FILE = "stage_noise.txt"
NOISE_COLUMNS = ("frequency", "onoise_spectrum")
SOLVER_LINE = re.compile(r"Using (\S+).* as Direct Linear Solver", re.I)
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)", re.I)

ASSUMPTIONS = (
    "The next pair sees only the differential output, so each crossing is moved by the "
    "differential noise of one stage held at its crossing, with noiseless inputs.",
    "Noise below the oscillation frequency moves whole periods together and is left out of period jitter.",
    "Above the upper band edge the node's RC has cut the density far enough to neglect.",
    "The edge slew turns voltage noise into time noise linearly at each crossing.",
    "The crossings of one period are independent, so their variances add.",
    "The noise is stationary. Its part that follows the switching (cyclostationary) is not seen by .noise.",
)


class JitterError(spice.SpiceError):
    pass


@dataclass
class ResistorNoise:
    resistance_ohm: float
    temperature_c: float
    density_v: float
    thermal_v: float
    ratio: float
    deck: Path


@dataclass
class StageNoise:
    frequency: np.ndarray
    density: np.ndarray
    pole_hz: float
    output_v: float
    vtail: float
    deck: Path
    resistor: ResistorNoise


@dataclass
class JitterEstimate:
    """Period-jitter estimate, with the band, slew and edge count it was made from."""

    sigma_v: float
    lower_hz: float
    upper_hz: float
    slew_v_per_s: float
    edges: int
    sigma_edge_ps: float
    period_jitter_ps: float
    assumptions: tuple = ASSUMPTIONS

    def lines(self):
        return [
            "period-jitter estimate from .noise of one stage at its crossing, not a measured jitter",
            f"estimate_sigma_v_uv = {self.sigma_v * 1e6:.4g}",
            f"estimate_band_lower_hz = {self.lower_hz:.6g}",
            f"estimate_band_upper_hz = {self.upper_hz:.6g}",
            f"estimate_slew_v_per_us = {self.slew_v_per_s * 1e-6:.6g}",
            f"estimate_edges = {self.edges}",
            f"estimate_sigma_edge_ps = {self.sigma_edge_ps:.4g}",
            f"estimate_period_jitter_ps = {self.period_jitter_ps:.4g}",
        ]


# Decks

def trim_levels(code, vdd):
    """Levels of trim_n0 to trim_n3 for a code, active low as inside the stage."""
    if not isinstance(code, int) or not 0 <= code <= 15:
        raise JitterError(f"trim code {code!r} is not an integer from 0 to 15")
    return [0.0 if code >> bit & 1 else vdd for bit in range(4)]


def sweep_rows(start, stop, per_decade):
    """Points of an ngspice dec sweep."""
    return int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1


def _include(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise JitterError(f"no such file to include: {path}")
    return f'.include "{path}"'


def _trim_sources(code, vdd):
    return [f"vtrim{bit} trim_n{bit} 0 {level}" for bit, level in enumerate(trim_levels(code, vdd))]


def stage_deck(header, vdd, vtail, swing, code, start=SWEEP_START, stop=SWEEP_STOP, per_decade=POINTS_PER_DECADE):
    """Deck of one schematic whirl_stage at its crossing, for the jitter estimate.

    Both gates sit at vdd - swing/2, where the ring's differential crossing is.
    """
    crossing = vdd - swing / 2
    sweep = f"dec {per_decade} {start:g} {stop:g}"
    return [
        f"* whirl-clock jitter estimate, one stage at its crossing, code {code}",
        _include(header),
        _include(CELLS / "whirl_load.spice"),
        _include(CELLS / "whirl_stage.spice"),
        _include(CELLS / "whirl_tempco.spice"),
        ".options sparse",
        "",
        f"vsupply vdd 0 {vdd}",
        "vheader header_vdd 0 {vdd}",
        f"vinp inp 0 dc {crossing} ac 1",
        f"vinn inn 0 dc {crossing}",
        f"vtail vtail 0 {vtail}",
        *_trim_sources(code, vdd),
        "xtempco vdd 0 vtail vdd vcomp whirl_tempco",
        STAGE,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let output_v = (v(outp) + v(outn))/2",
        "let output_split_v = v(outp) - v(outn)",
        "let header_vdd_v = v(header_vdd)",
        "print output_v output_split_v header_vdd_v",
        "",
        "* The next pair sees the difference, so the noise is taken between the outputs.",
        f"noise v(outp,outn) vinp {sweep}",
        "setplot noise1",
        "let noise_rows = length(onoise_spectrum)",
        "print noise_rows",
        f"wrdata {NOISE_FILE} onoise_spectrum",
        "",
        "* node pole from the differential gain",
        f"ac {sweep}",
        "let gain_db = db(v(outp) - v(outn))",
        "let drop_db = gain_db - gain_db[0]",
        "meas ac pole_hz when drop_db=-3 fall=1",
        "print pole_hz",
        ".endc",
        ".end",
    ]


def resistor_deck(header, current=STRIP_CURRENT, width=STRIP_WIDTH, length=STRIP_LENGTH):
    """Deck of one res_high_po strip carrying a current, to see that the kit's poly makes noise."""
    return [
        "* whirl-clock jitter estimate, thermal noise of one res_high_po strip",
        _include(header),
        ".options sparse",
        "",
        f"ibias 0 top dc {current} ac 1",
        f"xstrip top 0 0 sky130_fd_pr__res_high_po w={width} l={length}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"let resistance_ohm = v(top)/{current}",
        "print resistance_ohm",
        "noise v(top) ibias dec 10 1k 100k",
        "setplot noise1",
        "let density_v = onoise_spectrum[0]",
        "print density_v",
        ".endc",
        ".end",
    ]


def replica_deck(header, vdd, swing, code):
    """Deck of the replica loop alone (bias, op-amp, replica), for the tail gate it settles to."""
    return [
        f"* whirl-clock jitter estimate, replica loop operating point, code {code}",
        _include(header),
        *[_include(CELLS / f"{cell}.spice") for cell in ("whirl_bias", "whirl_opamp", "whirl_load", "whirl_replica", "whirl_tempco")],
        ".options sparse",
        "",
        f"vsupply vdd 0 {vdd}",
        "vheader header_vdd 0 {vdd}",
        f"vreference vref 0 {vdd - swing}",
        *_trim_sources(code, vdd),
        "xbias vdd 0 vbn whirl_bias",
        "xopamp vdd 0 rep vref vtail vbn whirl_opamp",
        "xreplica vdd 0 vtail trim_n0 trim_n1 trim_n2 trim_n3 rep vcomp whirl_replica",
        "xtempco vdd 0 vtail rep vcomp whirl_tempco",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let vtail_v = v(vtail)",
        "let rep_offset_v = v(rep) - v(vref)",
        "let header_vdd_v = v(header_vdd)",
        "print vtail_v rep_offset_v header_vdd_v",
        ".endc",
        ".end",
    ]


# Runs

def run_deck(folder, name, lines):
    """spice.run in folder, with signoff's settings and the Sparse solver checked in the log."""
    folder = Path(folder)
    text = spice.run_in_folder(folder, name, lines)

    # KLU has no noise analysis, and a build may default to it.
    solvers = {match[1].upper() for match in SOLVER_LINE.finditer(text)}
    if solvers != {"SPARSE"}:
        raise JitterError(f"{folder / name}.sp ran on {', '.join(sorted(solvers)) or 'no reported'} solver, not Sparse alone")
    return text


def _check_header_vdd(values, vdd, deck):
    if abs(values["header_vdd_v"] - vdd) > HEADER_VDD_TOLERANCE:
        raise JitterError(f"the header sets vdd = {values['header_vdd_v']:.4g} V but the estimate was asked at {vdd} V ({deck})")


def check_resistor_noise(header, folder, current=STRIP_CURRENT, width=STRIP_WIDTH, length=STRIP_LENGTH,
                         tolerance=RESISTOR_TOLERANCE):
    """Noise of one res_high_po strip against 4kTR, or an error if it is silent or far off."""
    name = "resistor_noise"
    deck = Path(folder) / f"{name}.sp"
    text = run_deck(folder, name, resistor_deck(header, current, width, length))
    values = spice.printed(text, ["resistance_ohm", "density_v"], deck)

    temperatures = {float(match[1]) for match in TEMPERATURE_LINE.finditer(text)}
    if len(temperatures) != 1:
        raise JitterError(f"{deck}: expected one analysis temperature in the log, found {sorted(temperatures)}")
    temperature = temperatures.pop()

    resistance = values["resistance_ohm"]
    if resistance <= 0:
        raise JitterError(f"{deck}: the strip reads {resistance:.4g} ohm")
    thermal = math.sqrt(4 * BOLTZMANN * (temperature + KELVIN_AT_ZERO_CELSIUS) * resistance)
    density = values["density_v"]
    if density <= 0:
        raise JitterError(f"{deck}: the res_high_po strip makes no noise ({density:.3g} V/sqrt(Hz) where 4kTR "
                          f"gives {thermal:.3g}), so a .noise of the ring would miss its loads")
    ratio = density / thermal
    if abs(ratio - 1) > tolerance:
        raise JitterError(f"{deck}: the res_high_po strip's noise is {ratio:.3g} times sqrt(4kTR) "
                          f"({density:.3g} against {thermal:.3g} V/sqrt(Hz))")
    return ResistorNoise(resistance, temperature, density, thermal, ratio, deck)


def replica_vtail(header, folder, vdd, swing, code):
    """Tail gate voltage that the replica loop settles to, from its operating point."""
    name = "replica_op"
    deck = Path(folder) / f"{name}.sp"
    text = run_deck(folder, name, replica_deck(header, vdd, swing, code))
    values = spice.printed(text, ["vtail_v", "rep_offset_v", "header_vdd_v"], deck)
    _check_header_vdd(values, vdd, deck)
    if abs(values["rep_offset_v"]) > LOOP_TOLERANCE:
        raise JitterError(f"{deck}: the replica sits {values['rep_offset_v'] * 1e3:.3g} mV from vref, so the loop has not settled")
    return values["vtail_v"]


def run_stage_noise(header, folder, vdd, vtail, swing, code, start=SWEEP_START, stop=SWEEP_STOP,
                    per_decade=POINTS_PER_DECADE):
    """Differential output noise density (V^2/Hz) of one stage at its crossing, for the jitter estimate.

    The poly resistors are checked for noise first, since the loads are most of the stage's noise.
    """
    resistor = check_resistor_noise(header, folder)

    name = "stage_noise"
    deck = Path(folder) / f"{name}.sp"
    text = run_deck(folder, name, stage_deck(header, vdd, vtail, swing, code, start, stop, per_decade))
    values = spice.printed(text, ["output_v", "output_split_v", "header_vdd_v", "noise_rows", "pole_hz"], deck)
    _check_header_vdd(values, vdd, deck)

    crossing = vdd - swing / 2
    if abs(values["output_v"] - crossing) > CROSSING_TOLERANCE or abs(values["output_split_v"]) > CROSSING_TOLERANCE:
        raise JitterError(f"{deck}: the outputs sit at {values['output_v']:.4g} V (split {values['output_split_v']:.3g} V) "
                          f"where the crossing is at {crossing:.4g} V, so vtail = {vtail} V does not hold the stage at its crossing")

    rows = sweep_rows(start, stop, per_decade)
    if values["noise_rows"] != rows:
        raise JitterError(f"{deck}: the noise sweep has {values['noise_rows']:.0f} points where {rows} were asked")
    frequency, density = read_density(Path(folder) / NOISE_FILE, rows)

    pole = values["pole_hz"]
    if not start < pole < stop:
        raise JitterError(f"{deck}: the node pole {pole:.4g} Hz lies outside the sweep")
    return StageNoise(frequency, density, pole, values["output_v"], vtail, deck, resistor)


def read_density(path, rows=None):
    """Frequency (Hz) and noise density (V^2/Hz) of a wrdata file of onoise_spectrum (V/sqrt(Hz))."""
    try:
        columns = read_table(path, NOISE_COLUMNS)
    except WaveformError as error:
        raise JitterError(f"noise density unreadable: {error}") from None
    frequency = columns["frequency"]
    spectrum = columns["onoise_spectrum"]
    if rows is not None and len(frequency) != rows:
        raise JitterError(f"{path}: {len(frequency)} rows where the sweep has {rows}, so the file is truncated")
    if frequency[0] <= 0:
        raise JitterError(f"{path}: the frequency axis starts at {frequency[0]:.3g} Hz")

    # ngspice writes a magnitude, so a negative value means a garbled file.
    if np.any(spectrum < 0):
        where = float(frequency[np.argmax(spectrum < 0)])
        raise JitterError(f"{path}: the noise density is negative at {where:.4g} Hz")
    return frequency, spectrum ** 2


# Estimate

def _check_density(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise JitterError("frequency and density must be two equal rows of at least two points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise JitterError("the noise density or its frequency axis holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise JitterError("the frequency axis must be positive and rising")

    # Zero is refused too, since each step is integrated as a power law.
    if np.any(density <= 0):
        where = float(frequency[np.argmax(density <= 0)])
        raise JitterError(f"the noise density is {'negative' if np.min(density) < 0 else 'zero'} at {where:.4g} Hz")
    return frequency, density


def _power_law_area(f_a, f_b, s_a, s_b):
    """Area under S = s_a (f/f_a)^k from f_a to f_b, with k through both points."""
    slope = np.log(s_b / s_a) / np.log(f_b / f_a)
    logarithmic = np.abs(slope + 1) < 1e-9
    power = (f_b * s_b - f_a * s_a) / np.where(logarithmic, 1.0, slope + 1)
    return np.where(logarithmic, f_a * s_a * np.log(f_b / f_a), power)


def band_sigma(frequency, density, lower, upper):
    """sigma_v = sqrt(integral of S(f) df from lower to upper), S in V^2/Hz, each step a power law."""
    frequency, density = _check_density(frequency, density)
    if not (math.isfinite(lower) and math.isfinite(upper)) or not 0 < lower < upper:
        raise JitterError(f"the band {lower:.4g} to {upper:.4g} Hz is not a rising pair of positive frequencies")
    if lower < frequency[0] or upper > frequency[-1]:
        raise JitterError(f"the band {lower:.4g} to {upper:.4g} Hz lies outside the data, "
                          f"which runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    # band edges on the log-log line
    inside = (frequency > lower) & (frequency < upper)
    edges = np.array([lower, upper])
    edge_density = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(density)))
    f = np.concatenate(([lower], frequency[inside], [upper]))
    s = np.concatenate((edge_density[:1], density[inside], edge_density[1:]))

    power = np.sum(_power_law_area(f[:-1], f[1:], s[:-1], s[1:]))
    return math.sqrt(power)


def edge_jitter_estimate(sigma_v, slew):
    """sigma_t = sigma_v / slew at one crossing."""
    if not math.isfinite(sigma_v) or sigma_v < 0:
        raise JitterError(f"sigma_v = {sigma_v!r} V is not a finite, non-negative voltage")
    if not math.isfinite(slew) or slew <= 0:
        raise JitterError(f"the edge slew {slew!r} V/s must be finite and positive")
    return sigma_v / slew


def period_jitter_estimate(sigma_edge, edges=EDGES_PER_PERIOD):
    """sigma_period = sqrt(edges) sigma_t, for independent crossings."""
    if not isinstance(edges, int) or edges < 1:
        raise JitterError(f"the edge count {edges!r} must be a positive integer")
    return math.sqrt(edges) * sigma_edge


def estimate_jitter(frequency, density, lower, upper, slew, edges=EDGES_PER_PERIOD):
    """Period-jitter estimate from a differential noise density (V^2/Hz) and the differential edge slew (V/s)."""
    sigma_v = band_sigma(frequency, density, lower, upper)
    sigma_edge = edge_jitter_estimate(sigma_v, slew)
    sigma_period = period_jitter_estimate(sigma_edge, edges)
    return JitterEstimate(sigma_v, lower, upper, slew, edges, sigma_edge * 1e12, sigma_period * 1e12)


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whirl.jitter",
                                     description="Period-jitter estimate of whirl-clock from .noise of one stage.")
    parser.add_argument("header", type=Path, help="kit header with models, temperature and .param vdd")
    parser.add_argument("folder", type=Path, help="folder to run ngspice in")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--swing", type=float, default=0.4, help="replica swing below vdd (V)")
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--vtail", type=float, help="tail gate (V); the replica loop's operating point when left out")
    parser.add_argument("--slew", type=float, required=True, help="differential edge slew at the crossing (V/s)")
    parser.add_argument("--frequency", type=float, required=True, help="oscillation frequency, the lower band edge (Hz)")
    parser.add_argument("--upper", type=float, help=f"upper band edge (Hz), {POLE_MULTIPLE} node poles when left out")
    parser.add_argument("--edges", type=int, default=EDGES_PER_PERIOD)
    arguments = parser.parse_args(argv)

    try:
        vtail = arguments.vtail
        if vtail is None:
            vtail = replica_vtail(arguments.header, arguments.folder, arguments.vdd, arguments.swing, arguments.code)
        stage = run_stage_noise(arguments.header, arguments.folder, arguments.vdd, vtail, arguments.swing, arguments.code)
        upper = arguments.upper if arguments.upper is not None else POLE_MULTIPLE * stage.pole_hz
        result = estimate_jitter(stage.frequency, stage.density, arguments.frequency, upper, arguments.slew,
                                 arguments.edges)
    except spice.SpiceError as error:
        print(f"no jitter estimate: {error}", file=sys.stderr)
        return 1

    print(f"resistor noise check: {stage.resistor.ratio:.4f} of sqrt(4kTR) at {stage.resistor.resistance_ohm:.1f} ohm "
          f"and {stage.resistor.temperature_c:g} C ({stage.resistor.deck.name})")
    print(f"stage at its crossing: vtail = {vtail:.5g} V, outputs at {stage.output_v:.4g} V, "
          f"node pole {stage.pole_hz:.4g} Hz ({stage.deck.name})")
    for line in result.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
