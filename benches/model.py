#!/usr/bin/env python3
"""Command bench that fits the frequency model from block runs at one corner and compares it with the whole IP."""

import sys
from pathlib import Path

# The bench runs as a script, so the package at the project's root is not on
# the path by itself.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl import blocks, jitter, model, spice, whole  # noqa: E402
from whirl.waveform import WaveformError  # noqa: E402

PARAMETER_FILE = "model_parameters.txt"
CODES_FILE = "model_codes.txt"
JITTER_FILE = "jitter_estimate.txt"

# The jitter decks bring their own .spiceinit, so they run in a folder of their own
JITTER_FOLDER = "jitter"


def fit(settings):
    """The model's parameters at this corner, each from its block run."""
    vdd = float(settings["SIGNOFF_VDD"])
    temp = float(settings["SIGNOFF_TEMP"])

    bias = blocks.loop(settings, vdd)
    r_load, r_schematic, supply = blocks.loads(settings, vdd, temp, bias["swing"], bias["swing_schematic"])
    c_node, c_nodes, c_schematic = blocks.node_capacitance(settings, vdd)
    period, slew = blocks.ring(settings, vdd, bias["vtail_schematic"], bias["swing_schematic"])
    coefficients = blocks.kit_coefficients(settings, blocks.load_width())
    load_sigma, cap_sigma = blocks.mismatch_sigmas(coefficients)

    tc1, tc2 = model.temperature_coefficients({point: r_load[point][model.NOMINAL_CODE] for point in blocks.LOAD_TEMPS})
    parameters = model.Parameters(
        k=model.ring_constant(period, r_schematic, c_schematic),
        r_load=r_load[model.REFERENCE_TEMP],
        tc1=tc1,
        tc2=tc2,
        c_node=c_node,
        vdd=vdd,
        supply_ratio={point: supply[point] / supply[min(supply, key=lambda volts: abs(volts - vdd))] for point in supply},
        load_sigma=load_sigma,
        cap_sigma=cap_sigma,
    )
    record = {
        "vtail_v": bias["vtail"],
        "swing_v": bias["swing"],
        "vtail_schematic_v": bias["vtail_schematic"],
        "swing_schematic_v": bias["swing_schematic"],
        "r_schematic_ohm": r_schematic,
        "c_schematic_f": c_schematic,
        "ring_period_s": period,
        "ring_slew_v_per_s": slew,
        **{f"c_{net}_f": value for net, value in zip(blocks.RING_NETS, c_nodes)},
    }
    return parameters, record, r_load


def estimate_jitter(settings, record, model_hz):
    """Period-jitter estimate from .noise of one schematic stage, held at its crossing by its own replica."""
    folder = Path(settings["SIGNOFF_DIR"]) / JITTER_FOLDER
    vdd = float(settings["SIGNOFF_VDD"])
    stage = jitter.run_stage_noise(settings["SIGNOFF_HEADER"], folder, vdd, record["vtail_schematic_v"],
                                   record["swing_schematic_v"], model.NOMINAL_CODE)
    estimate = jitter.estimate_jitter(stage.frequency, stage.density, model_hz, jitter.POLE_MULTIPLE * stage.pole_hz,
                                      record["ring_slew_v_per_s"])
    lines = [*estimate.lines(), "", "assumptions:", *estimate.assumptions,
             f"resistor noise {stage.resistor.ratio:.4f} of sqrt(4kTR), node pole {stage.pole_hz:.4g} Hz"]
    (Path(settings["SIGNOFF_DIR"]) / JITTER_FILE).write_text("\n".join(lines) + "\n")
    return estimate


def write_parameters(folder, parameters, record, r_load):
    lines = [
        f"k {parameters.k:.6g}",
        f"tc1 {parameters.tc1:.6g}",
        f"tc2 {parameters.tc2:.6g}",
        f"c_node_f {parameters.c_node:.6g}",
        f"vdd_v {parameters.vdd:.6g}",
        f"load_sigma {parameters.load_sigma:.6g}",
        f"cap_sigma {parameters.cap_sigma:.6g}",
        *[f"supply_ratio_{volts:g} {ratio:.6g}" for volts, ratio in sorted(parameters.supply_ratio.items())],
        *[f"{name} {value:.6g}" for name, value in record.items()],
        *[f"r_load_code{code}_temp{point:g}_ohm {value:.6g}" for point, codes in r_load.items() for code, value in codes.items()],
    ]
    (Path(folder) / PARAMETER_FILE).write_text("\n".join(lines) + "\n")


def write_codes(folder, parameters, temp):
    lines = ["code freq_mhz"]
    lines += [f"{code} {model.frequency(parameters, code, temp) / 1e6:.6g}" for code in model.CODES]
    (Path(folder) / CODES_FILE).write_text("\n".join(lines) + "\n")


def main():
    try:
        settings = whole.command_settings("benches/model.py")
    except whole.SettingsError as error:
        print(error, file=sys.stderr)
        return error.status
    temp = float(settings["SIGNOFF_TEMP"])

    try:
        parameters, record, r_load = fit(settings)
        model_hz = model.frequency(parameters, model.NOMINAL_CODE, temp)
        circuit_mhz = whole.frequency("model_whole", "osc_whole.txt", "whirl-clock model check, whole IP", model.NOMINAL_CODE, settings)
        error = model.error_pct(model_hz, circuit_mhz * 1e6)
        estimate = estimate_jitter(settings, record, model_hz)
        write_parameters(settings["SIGNOFF_DIR"], parameters, record, r_load)
        write_codes(settings["SIGNOFF_DIR"], parameters, temp)
    except (blocks.BlockError, whole.WholeError, model.ModelError, spice.SpiceError, WaveformError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.6g}")
    print(f"freq_mhz = {model_hz / 1e6:.6g}")
    print(f"circuit_mhz = {circuit_mhz:.6g}")
    print(f"k = {parameters.k:.6g}")
    print(f"r_load_kohm = {model.load_resistance(parameters, model.NOMINAL_CODE, temp) / 1e3:.6g}")
    print(f"c_node_ff = {parameters.c_node * 1e15:.6g}")
    print(f"swing_v = {record['swing_v']:.6g}")
    print(f"mismatch_sigma_pct = {model.mismatch_sigma(parameters.load_sigma, parameters.cap_sigma) * 100:.6g}")
    print(f"jitter_estimate_ps = {estimate.period_jitter_ps:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
