#!/usr/bin/env python3
# Seeded transient of the ring with noise currents on its nodes, against the period-jitter estimate

import argparse
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

SIZING = Path(__file__).resolve().parent

# The ngspice code lives in the package at the project's root
sys.path.insert(0, str(SIZING.parent))

from whirl import jitter, spice  # noqa: E402
from whirl.waveform import WaveformError, crossings, read_table  # noqa: E402

STAGE_NODES = (("xring.p1", "xring.n1"), ("xring.p2", "xring.n2"), ("xring.p3", "xring.n3"), ("outp", "outn"))
SETTLE_US = 2.0
QUIET_PERIODS = 20
PERIOD_GUESS_NS = 100.0
# At a 0.2 ns limit ngspice 45 stops at the end of most ring runs with "Timestep too small"
# on a trim source, which 0.1 ns avoids.
MAX_STEP_NS = 0.1
HOLD_NS = 0.2
KICK_UA = 5.0
WAVEFORM_FILE = "ring.txt"
IMPEDANCE_FILE = "node_impedance.txt"


def fail(message):
    sys.exit(f"jitter_transient: {message}")


def impedance_deck(header, vdd, vtail, swing, code):
    """The stage deck with its noise run swapped for a unit current into outp."""
    lines = jitter.stage_deck(header, vdd, vtail, swing, code)
    control = lines.index(".control")
    body = [line for line in lines[:control] if not line.startswith("vinp ")]
    body.insert(body.index(jitter.STAGE),
                f"vinp inp 0 dc {vdd - swing / 2}")
    sweep = f"dec {jitter.POINTS_PER_DECADE} {jitter.SWEEP_START:g} {jitter.SWEEP_STOP:g}"
    return body + [
        "iprobe 0 outp dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac {sweep}",
        "let impedance = mag(v(outp) - v(outn))",
        f"wrdata {IMPEDANCE_FILE} impedance",
        ".endc",
        ".end",
    ]


def ring_deck(header, vdd, vtail, code, stop_ns, seed=None, sigma_a=0.0):
    trims = [f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]
    lines = [f"* whirl-clock jitter transient, code {code}, {'seed ' + str(seed) if seed is not None else 'no noise'}"]

    # ngspice keeps the first seed option it reads and warns of the rest, so this one
    # comes ahead of the header's.
    if seed is not None:
        lines.append(f".options seed={seed}")
    lines += [
        f'.include "{Path(header).resolve()}"',
        *[f'.include "{jitter.CELLS / cell}"' for cell in ("whirl_load.spice", "whirl_stage.spice", "whirl_ring.spice", "whirl_tempco.spice")],
        ".options sparse",
        "",
        f"vsupply vdd 0 {vdd}",
        f"vtail vtail 0 {vtail}",
        *trims,
        "xring vdd 0 vtail trim0 trim1 trim2 trim3 trim_n0 trim_n1 trim_n2 trim_n3 outp outn vcomp whirl_ring",
        "xtempco vdd 0 vtail vdd vcomp whirl_tempco",
        "",
        "* A source outside a subcircuit reaches its node by the flattened name (xring.p1).",
        f"ikick 0 xring.p1 pulse(0 {KICK_UA}u 1n 0.5n 0.5n 5n)",
    ]
    if seed is not None:
        nodes = [node for pair in STAGE_NODES for node in pair]
        lines += [f"inoise{index} 0 {node} dc 0 trrandom(2 {HOLD_NS}n 0 {sigma_a:.6e} 0)" for index, node in enumerate(nodes)]
    saved = " ".join(f"v({node})" for pair in STAGE_NODES for node in pair)
    differences = [f"let stage{index + 1} = v({p}) - v({n})" for index, (p, n) in enumerate(STAGE_NODES)]
    return lines + [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran 0.1n {stop_ns:.1f}n 0 {MAX_STEP_NS}n",
        *differences,
        f"wrdata {WAVEFORM_FILE} stage1 stage2 stage3 stage4",
        ".endc",
        ".end",
    ]


def read_ring(path):
    """Columns of the ring's wrdata file.

    ngspice writes the last time point of a transient twice, so repeated times are dropped.
    """
    if not path.is_file():
        fail(f"no waveform file {path}")
    text = path.read_text()
    if not text.endswith("\n"):
        fail(f"{path} is truncated")
    names = text.splitlines()[0].split()
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        fail(f"{path} is garbled")
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    return {name: table[keep, index] for index, name in enumerate(names)}


def ring_figures(columns, settle):
    """Periods of the last stage and the mean differential slew over every crossing of every stage."""
    time = columns["time"]
    rising = crossings(time, columns["stage4"], 0.0, rising=True)
    periods = np.diff(rising[rising > settle])

    slopes = []
    for stage in ("stage1", "stage2", "stage3", "stage4"):
        values = columns[stage]
        for direction in (True, False):
            for moment in crossings(time, values, 0.0, rising=direction):
                if moment > settle:
                    after = np.searchsorted(time, moment)
                    slopes.append(abs(values[after] - values[after - 1]) / (time[after] - time[after - 1]))
    return periods, float(np.mean(slopes))


def main():
    parser = argparse.ArgumentParser(description="Seeded ring transient against the period-jitter estimate.")
    parser.add_argument("header", type=Path, help="kit header with models, temperature and .param vdd")
    parser.add_argument("--run-dir", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--swing", type=float, default=0.4)
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--periods", type=int, default=200)
    arguments = parser.parse_args()
    folder = arguments.run_dir or Path(tempfile.mkdtemp(prefix="jitter_transient_"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        vtail = jitter.replica_vtail(arguments.header, folder, arguments.vdd, arguments.swing, arguments.code)
        stage = jitter.run_stage_noise(arguments.header, folder, arguments.vdd, vtail, arguments.swing, arguments.code)
        jitter.run_deck(folder, "node_impedance", impedance_deck(arguments.header, arguments.vdd, vtail, arguments.swing,
                                                               arguments.code))
        impedance = read_table(folder / IMPEDANCE_FILE, ("frequency", "impedance"))

        # noiseless ring
        settle = SETTLE_US * 1e-6
        quiet_stop = SETTLE_US * 1e3 + QUIET_PERIODS * PERIOD_GUESS_NS
        jitter.run_deck(folder, "ring_quiet", ring_deck(arguments.header, arguments.vdd, vtail, arguments.code, quiet_stop))
        quiet_periods, slew = ring_figures(read_ring(folder / WAVEFORM_FILE), settle)
        if len(quiet_periods) < QUIET_PERIODS // 2:
            fail(f"the noiseless ring gave {len(quiet_periods)} periods after {SETTLE_US} us")
        period = float(np.mean(quiet_periods))
        floor = float(np.std(quiet_periods))

        lower, upper = 1 / period, jitter.POLE_MULTIPLE * stage.pole_hz
        estimate = jitter.estimate_jitter(stage.frequency, stage.density, lower, upper, slew)

        # White current on each node that gives the stage's in-band differential noise:
        # sigma_v^2 = 2 i^2 integral |Z|^2 df, and a value held for T has a density of 2 sigma^2 T.
        impedance_power = jitter.band_sigma(impedance["frequency"], impedance["impedance"] ** 2, lower, upper) ** 2
        current_density = estimate.sigma_v ** 2 / (2 * impedance_power)
        sigma_a = math.sqrt(current_density / (2 * HOLD_NS * 1e-9))

        noisy_stop = SETTLE_US * 1e3 + (arguments.periods + 2) * period * 1e9
        jitter.run_deck(folder, "ring_noisy", ring_deck(arguments.header, arguments.vdd, vtail, arguments.code, noisy_stop,
                                                    arguments.seed, sigma_a))
        noisy_periods, _ = ring_figures(read_ring(folder / WAVEFORM_FILE), settle)
    except (spice.SpiceError, WaveformError) as error:
        fail(str(error))
    if len(noisy_periods) < arguments.periods:
        fail(f"the noisy ring gave {len(noisy_periods)} periods where {arguments.periods} were asked")
    noisy_periods = noisy_periods[:arguments.periods]
    measured = float(np.std(noisy_periods, ddof=1))

    print(f"runs in {folder}: replica_op, resistor_noise, stage_noise, node_impedance, ring_quiet, ring_noisy")
    print(f"vtail = {vtail:.5g} V, node pole {stage.pole_hz:.4g} Hz")
    print(f"noiseless ring: period {period * 1e9:.4f} ns, slew at the crossings {slew * 1e-6:.4g} V/us, "
          f"period spread {floor * 1e12:.3g} ps over {len(quiet_periods)} periods")
    print(f"node noise current {math.sqrt(current_density) * 1e12:.4g} pA/sqrt(Hz), trrandom sigma {sigma_a * 1e6:.4g} uA "
          f"held {HOLD_NS} ns, seed {arguments.seed}")
    for line in estimate.lines():
        print(line)
    print(f"transient_period_sigma_ps = {measured * 1e12:.4g} over {len(noisy_periods)} periods")
    print(f"transient_over_estimate = {measured * 1e12 / estimate.period_jitter_ps:.3f}")


if __name__ == "__main__":
    main()
