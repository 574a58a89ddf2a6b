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
POINTS_FILE = "model_points.txt"
JITTER_FILE = "jitter_estimate.txt"

# The jitter decks bring their own .spiceinit, so they run in a folder of their own
JITTER_FOLDER = "jitter"

# Points away from the corner's own conditions: both temperature ends at 1.8 V and code 8,
# and both ends of the code at the corner's supply and temperature
TEMPERATURE_VDD = 1.8
TEMPERATURE_ENDS = (-40.0, 125.0)
CODE_ENDS = (0, 15)

# Codes of the ring runs at the corner's temperature, through which k follows the code
RING_CODES = (0, 8, 15)


def ring_points(vdd, temp):
    """Ring runs at code 8 and each temperature, at the other ring codes, and at the other supplies."""
    runs = [(model.NOMINAL_CODE, celsius, vdd) for celsius in blocks.temperatures(temp)]
    runs += [(code, temp, vdd) for code in RING_CODES if code != model.NOMINAL_CODE]
    return runs + [(model.NOMINAL_CODE, temp, supply) for supply in blocks.SUPPLIES if supply != vdd]


def fit(settings):
    """The model's parameters at this corner, each from its block run."""
    vdd = float(settings["SIGNOFF_VDD"])
    temp = float(settings["SIGNOFF_TEMP"])
    nominal = (model.NOMINAL_CODE, temp, vdd)

    operating = blocks.loop(settings, vdd, temp)
    loads = blocks.loads(settings, vdd, temp, operating)
    c_node, c_nodes, c_schematic = blocks.node_capacitance(settings, vdd, temp, operating)
    rings = blocks.ring(settings, operating, ring_points(vdd, temp))
    coefficients = blocks.kit_coefficients(settings, blocks.load_width())
    load_sigma, cap_sigma = blocks.mismatch_sigmas(coefficients)

    # k at each ring run, from its period and the schematic load at the same point
    k_runs = {point: model.ring_constant(period, loads.schematic[point], c_schematic) for point, (period, _) in rings.items()}

    # G_comp = 1 / R_eff - 1 / R_L
    g_comp = {point: 1 / loads.effective[point] - 1 / loads.bare[point] for point in loads.effective}

    def by_temp(table):
        return {celsius: {code: table[code, celsius, vdd] for code in model.CODES} for celsius in blocks.BLOCK_TEMPS}

    def by_supply(table):
        return {supply: table[model.NOMINAL_CODE, temp, supply] / table[nominal] for supply in blocks.SUPPLIES}

    parameters = model.Parameters(
        k=model.TemperatureCurve.through({celsius: k_runs[model.NOMINAL_CODE, celsius, vdd] for celsius in blocks.BLOCK_TEMPS}),
        r_load=model.curves(by_temp(loads.bare)),
        g_comp=model.curves(by_temp(g_comp)),
        c_node=c_node,
        vdd=vdd,
        r_supply=by_supply(loads.effective),
        k_supply=by_supply(k_runs),
        load_sigma=load_sigma,
        cap_sigma=cap_sigma,
        k_code={code: k_runs[code, temp, vdd] / k_runs[nominal] for code in RING_CODES},
    )

    bias, schematic = operating.extracted[nominal], operating.schematic[nominal]
    record = {
        "vtail_v": bias.vtail,
        "vcomp_v": bias.vcomp,
        "swing_v": bias.swing,
        "vtail_schematic_v": schematic.vtail,
        "vcomp_schematic_v": schematic.vcomp,
        "swing_schematic_v": schematic.swing,
        "c_schematic_f": c_schematic,
        "ring_period_s": rings[nominal][0],
        "ring_slew_v_per_s": rings[nominal][1],
        **{f"c_{net}_f": value for net, value in zip(blocks.RING_NETS, c_nodes)},
    }
    for point, value in k_runs.items():
        name = blocks.point_name(point)
        record[f"k_{name}"] = value
        record[f"ring_period_{name}_s"] = rings[point][0]
        record[f"r_schematic_{name}_ohm"] = loads.schematic[point]
    for point, bias in operating.extracted.items():
        name = blocks.point_name(point)
        record[f"vtail_{name}_v"] = bias.vtail
        record[f"vcomp_{name}_v"] = bias.vcomp
        record[f"swing_{name}_v"] = bias.swing
    for point in loads.effective:
        name = blocks.point_name(point)
        record[f"r_load_{name}_ohm"] = loads.bare[point]
        record[f"g_comp_{name}_s"] = g_comp[point]
        record[f"r_eff_{name}_ohm"] = loads.effective[point]
    return parameters, record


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


def points():
    """The whole-IP runs beside the corner's own, by name: code, temperature and supply (None for the corner's)."""
    runs = {f"{blocks.temp_name(point)}c": (model.NOMINAL_CODE, point, TEMPERATURE_VDD) for point in TEMPERATURE_ENDS}
    runs.update({f"code{code}": (code, None, None) for code in CODE_ENDS})
    return runs


def compare(settings, parameters):
    """Model and circuit at each point, in Hz."""
    temp = float(settings["SIGNOFF_TEMP"])
    compared = {}
    for name, (code, celsius, vdd) in points().items():
        circuit_mhz = whole.frequency(f"model_whole_{name}", f"osc_whole_{name}.txt", f"whirl-clock model check, whole IP, {name}",
                                      code, settings, temp=celsius, vdd=vdd)
        model_hz = model.frequency(parameters, code, temp if celsius is None else celsius, vdd)
        compared[name] = (model_hz, circuit_mhz * 1e6)
    return compared


def write_parameters(folder, parameters, record):
    lines = [
        f"k {parameters.k.reference:.6g}",
        f"k_tc1 {parameters.k.c1:.6g}",
        f"k_tc2 {parameters.k.c2:.6g}",
        f"c_node_f {parameters.c_node:.6g}",
        f"vdd_v {parameters.vdd:.6g}",
        f"load_sigma {parameters.load_sigma:.6g}",
        f"cap_sigma {parameters.cap_sigma:.6g}",
        *[f"r_supply_ratio_{volts:g} {ratio:.6g}" for volts, ratio in sorted(parameters.r_supply.items())],
        *[f"k_supply_ratio_{volts:g} {ratio:.6g}" for volts, ratio in sorted(parameters.k_supply.items())],
        *[f"k_code_ratio_{code} {ratio:.6g}" for code, ratio in sorted(parameters.k_code.items())],
    ]
    for code in model.CODES:
        resistor, conductance = parameters.r_load[code], parameters.g_comp[code]
        lines += [
            f"k_code{code}_temp27 {model.ring_constant_at(parameters, code, model.REFERENCE_TEMP):.6g}",
            f"r_load_code{code}_temp27_ohm {resistor.reference:.6g}",
            f"r_tc1_code{code} {resistor.c1:.6g}",
            f"r_tc2_code{code} {resistor.c2:.6g}",
            f"g_comp_code{code}_temp27_s {conductance.reference:.6g}",
            f"g_tc1_code{code} {conductance.c1:.6g}",
            f"g_tc2_code{code} {conductance.c2:.6g}",
            f"r_eff_code{code}_temp27_ohm {model.load(parameters, code, model.REFERENCE_TEMP):.6g}",
        ]
    lines += [f"{name} {value:.6g}" for name, value in record.items()]
    (Path(folder) / PARAMETER_FILE).write_text("\n".join(lines) + "\n")


def write_codes(folder, parameters, temp):
    lines = ["code freq_mhz"]
    lines += [f"{code} {model.frequency(parameters, code, temp) / 1e6:.6g}" for code in model.CODES]
    (Path(folder) / CODES_FILE).write_text("\n".join(lines) + "\n")


def write_points(folder, settings, compared):
    lines = ["point code temp_c vdd_v model_mhz circuit_mhz error_pct"]
    for name, (code, celsius, vdd) in points().items():
        model_hz, circuit_hz = compared[name]
        celsius = float(settings["SIGNOFF_TEMP"]) if celsius is None else celsius
        vdd = float(settings["SIGNOFF_VDD"]) if vdd is None else vdd
        lines.append(f"{name} {code} {celsius:g} {vdd:g} {model_hz / 1e6:.6g} {circuit_hz / 1e6:.6g} "
                     f"{(model_hz / circuit_hz - 1) * 100:+.4g}")
    (Path(folder) / POINTS_FILE).write_text("\n".join(lines) + "\n")


def main():
    try:
        settings = whole.command_settings("benches/model.py")
    except whole.SettingsError as error:
        print(error, file=sys.stderr)
        return error.status
    temp = float(settings["SIGNOFF_TEMP"])

    try:
        parameters, record = fit(settings)
        model_hz = model.frequency(parameters, model.NOMINAL_CODE, temp)
        circuit_mhz = whole.frequency("model_whole", "osc_whole.txt", "whirl-clock model check, whole IP", model.NOMINAL_CODE, settings)
        error = model.error_pct(model_hz, circuit_mhz * 1e6)
        compared = compare(settings, parameters)
        _, worst = model.worst_error(compared)
        estimate = estimate_jitter(settings, record, model_hz)
        write_parameters(settings["SIGNOFF_DIR"], parameters, record)
        write_codes(settings["SIGNOFF_DIR"], parameters, temp)
        write_points(settings["SIGNOFF_DIR"], settings, compared)
    except (blocks.BlockError, whole.WholeError, model.ModelError, spice.SpiceError, WaveformError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.6g}")
    print(f"worst_error_pct = {worst:.6g}")
    print(f"freq_mhz = {model_hz / 1e6:.6g}")
    print(f"circuit_mhz = {circuit_mhz:.6g}")
    for name, (point_model_hz, point_circuit_hz) in compared.items():
        print(f"model_{name}_mhz = {point_model_hz / 1e6:.6g}")
        print(f"circuit_{name}_mhz = {point_circuit_hz / 1e6:.6g}")
    print(f"k = {model.ring_constant_at(parameters, model.NOMINAL_CODE, temp):.6g}")
    print(f"r_load_kohm = {model.load_resistance(parameters, model.NOMINAL_CODE, temp) / 1e3:.6g}")
    print(f"g_comp_us = {model.compensation_conductance(parameters, model.NOMINAL_CODE, temp) * 1e6:.6g}")
    print(f"c_node_ff = {parameters.c_node * 1e15:.6g}")
    print(f"swing_v = {record['swing_v']:.6g}")
    print(f"mismatch_sigma_pct = {model.mismatch_sigma(parameters.load_sigma, parameters.cap_sigma) * 100:.6g}")
    print(f"jitter_estimate_ps = {estimate.period_jitter_ps:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
