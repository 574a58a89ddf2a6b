#!/usr/bin/env python3
# Delay factor k of the four-stage ring, T = 2 N k R_L C_N, from kit-device transients

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

SIZING = Path(__file__).resolve().parent
TABLE = SIZING / "tables" / "ring_delay_tt.csv"

# The ngspice code lives in the package at the project's root
sys.path.insert(0, str(SIZING.parent))

from whirl import spice  # noqa: E402

STAGES = 4
VDD = 1.8
SWING = 0.4
TEMPERATURE = 27
CORNER = "tt"
TARGET_MHZ = 10.44

LOADS_KOHM = (15.0, 20.0, 25.0)
CHOICE_LOAD_KOHM = 20.0
MIM_SIDES_UM = (14.0, 16.0, 18.0, 20.0, 22.0)

RESISTOR_WIDTH_UM = 1.41
PAIR_WIDTH_UM = 6.0
PAIR_LENGTH_UM = 0.15
TAIL_WIDTH_UM = 8.0
TAIL_LENGTH_UM = 2.0
DIFFUSION_UM = 0.29

# res_high_po as the kit models it: one head and a 325 ohm/sq body
HEAD_OHM_UM = 345.8312
HEAD_WIDTH_ADD_UM = 0.1558
BODY_OHM_SQUARE = 325.0
BODY_LENGTH_ADD_UM = 0.247

# MIM area capacitance and edge term of the kit's nominal corner
MIM_FARAD_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15

GRID_UM = 0.005
STOP_TIME_US = 2.5
MAX_STEP_NS = 0.2
KICK_UA = 5.0
MEASURED_CYCLES = 6
CHOICE_ITERATIONS = 3
CHOICE_TOLERANCE = 0.001

COLUMNS = ("r_load_kohm", "load_length_um", "mim_side_um", "c_mim_ff", "c_node_ff",
           "non_mim_pct", "tail_ua", "swing_mv", "period_ns", "freq_mhz",
           "k_mim", "k_node")


def fail(message):
    sys.exit(f"delay_table: {message}")


def snap(value):
    return round(value / GRID_UM) * GRID_UM


def mos(name, drain, gate, source, bulk, width, length):
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__nfet_01v8 w={width} l={length} "
            f"nf=1 ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")


def mim_capacitance(side):
    return MIM_FARAD_PER_UM2 * (side + MIM_EDGE_UM) ** 2


def mim_side(capacitance):
    return np.sqrt(capacitance / MIM_FARAD_PER_UM2) - MIM_EDGE_UM


def header(title, library):
    return [f"* {title}", f".lib {library} {CORNER}", f".temp {TEMPERATURE}"]


def load_data(path, columns):
    if not path.is_file():
        fail(f"no waveform data in {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 10:
        fail(f"{path} holds {data.shape}, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds values that are not finite")
    return data


def resistor_lengths(library, run_dir):
    # Two lengths a load fix the line R(l), because R is linear in l at fixed width
    first = {}
    lines = header("res_high_po length check", library)
    for index, load in enumerate(LOADS_KOHM):
        head = HEAD_OHM_UM / (RESISTOR_WIDTH_UM + HEAD_WIDTH_ADD_UM)
        length = (load * 1e3 - head) * RESISTOR_WIDTH_UM / BODY_OHM_SQUARE - BODY_LENGTH_ADD_UM
        first[load] = length
        for step, offset in enumerate((0.0, 10.0)):
            lines += [f"vs{index}{step} s{index}{step} 0 1",
                      f"xr{index}{step} s{index}{step} 0 0 sky130_fd_pr__res_high_po "
                      f"w={RESISTOR_WIDTH_UM} l={length + offset:.4f}"]
    lines += [".control", "set num_threads=1", "op"]
    names = [f"i(vs{index}{step})" for index in range(len(LOADS_KOHM)) for step in (0, 1)]
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    values = spice.printed(spice.run(run_dir, "resistors", lines), names, "resistor run")

    lengths = {}
    for index, load in enumerate(LOADS_KOHM):
        short = -1 / values[f"i(vs{index}0)"]
        long = -1 / values[f"i(vs{index}1)"]
        if not 0 < short < long:
            fail(f"resistor run gave {short:.1f} and {long:.1f} ohm for the {load:g} kOhm load")
        lengths[load] = snap(first[load] + 10.0 * (load * 1e3 - short) / (long - short))
    return lengths


def replica_bias(library, lengths, run_dir):
    # Sweep the tail gate of one conducting half a load and pick the gate voltage that
    # puts its output 0.4 V below vdd, as the replica loop of the product does
    lines = header("replica half-cell sweep", library) + [f"vdd vdd 0 {VDD}", "vtail vtail 0 0.6"]
    for index, load in enumerate(LOADS_KOHM):
        lines += [f"xl{index} vdd rep{index} 0 sky130_fd_pr__res_high_po w={RESISTOR_WIDTH_UM} l={lengths[load]:.3f}",
                  mos(f"xp{index}", f"rep{index}", "vdd", f"tail{index}", "0", PAIR_WIDTH_UM, PAIR_LENGTH_UM),
                  mos(f"xt{index}", f"tail{index}", "vtail", "0", "0", TAIL_WIDTH_UM, TAIL_LENGTH_UM),
                  f"vc{index} c{index} 0 1",
                  f"xc{index} c{index} 0 0 sky130_fd_pr__res_high_po w={RESISTOR_WIDTH_UM} l={lengths[load]:.3f}"]
    checks = [f"i(vc{index})" for index in range(len(LOADS_KOHM))]
    outputs = [f"v(rep{index})" for index in range(len(LOADS_KOHM))]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op"] + [f"print {name}" for name in checks] + [
              "dc vtail 0.4 1.2 0.0005",
              "wrdata replica.dat " + " ".join(outputs),
              ".endc", ".end"]
    text = spice.run(run_dir, "replica", lines)
    currents = spice.printed(text, checks, "replica run")
    data = load_data(run_dir / "replica.dat", 1 + len(LOADS_KOHM))

    bias = {}
    for index, load in enumerate(LOADS_KOHM):
        resistance = -1 / currents[f"i(vc{index})"]
        if abs(resistance / (load * 1e3) - 1) > 0.002:
            fail(f"the {load:g} kOhm load at l = {lengths[load]:.3f} um simulates {resistance:.1f} ohm")
        output = data[:, 1 + index]
        if np.any(np.diff(output) >= 0) or not output[-1] < VDD - SWING < output[0]:
            fail(f"replica output of the {load:g} kOhm load does not fall through {VDD - SWING} V")
        gate = float(np.interp(VDD - SWING, output[::-1], data[::-1, 0]))
        bias[load] = {"resistance": resistance, "vtail": gate, "tail": SWING / resistance}
    return bias


def stage_subcircuit():
    return [".subckt sizing_stage vdd vss inp inn outp outn vtail lres=50 side=20",
            f"xla vdd outn vss sky130_fd_pr__res_high_po w={RESISTOR_WIDTH_UM} l={{lres}}",
            f"xlb vdd outp vss sky130_fd_pr__res_high_po w={RESISTOR_WIDTH_UM} l={{lres}}",
            "xca outn vdd sky130_fd_pr__cap_mim_m3_1 w={side} l={side}",
            "xcb outp vdd sky130_fd_pr__cap_mim_m3_1 w={side} l={side}",
            mos("xa", "outn", "inp", "tail", "vss", PAIR_WIDTH_UM, PAIR_LENGTH_UM),
            mos("xb", "outp", "inn", "tail", "vss", PAIR_WIDTH_UM, PAIR_LENGTH_UM),
            mos("xt", "tail", "vtail", "vss", "vss", TAIL_WIDTH_UM, TAIL_LENGTH_UM),
            ".ends sizing_stage"]


def device(ring, name, quantity):
    return f"@m.x{ring}s1.{name}.msky130_fd_pr__nfet_01v8[{quantity}]"


def ring_cases(name, cases, library, run_dir):
    # One deck holds several independent rings, each case a (load, bias, side, length)
    lines = header(f"four-stage ring transient {name}", library) + [f"vdd vdd 0 {VDD}"] + stage_subcircuit()
    names = []
    for ring, (load, bias, side, length) in enumerate(cases, start=1):
        lines.append(f"vtail{ring} vtail{ring} 0 {bias['vtail']:.6f}")
        for stage in range(1, STAGES + 1):
            previous = stage - 1
            if stage == 1:
                inputs = f"r{ring}n{STAGES} r{ring}p{STAGES}"
            else:
                inputs = f"r{ring}p{previous} r{ring}n{previous}"
            lines.append(f"x{ring}s{stage} vdd 0 {inputs} r{ring}p{stage} r{ring}n{stage} vtail{ring} "
                         f"sizing_stage lres={length:.3f} side={side:.3f}")

        # A short pull on one node leaves the balanced operating point
        lines.append(f"ikick{ring} r{ring}n1 0 pulse(0 {KICK_UA}u 1n 0.5n 0.5n 5n)")

        names += [device(ring, "xa", quantity) for quantity in
                  ("cgg", "cgso", "cgdo", "cgbo", "capbd", "gm", "id", "vgs")]
        names += [f"@c.x{ring}s1.xca.c1[capacitance]", f"@c.x{ring}s1.xla.xc1.c0[capacitance]"]

    nodes = [f"v(r{ring}{side}{STAGES})" for ring in range(1, len(cases) + 1) for side in "pn"]
    data_file = f"{name}.dat"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"print {entry}" for entry in names]
    lines += ["save " + " ".join(nodes),
              f"tran 0.1n {STOP_TIME_US}u 0 {MAX_STEP_NS}n",
              f"wrdata {data_file} " + " ".join(nodes),
              ".endc", ".end"]

    text = spice.run(run_dir, name, lines)
    values = spice.printed(text, names, f"{name} operating point")
    data = load_data(run_dir / data_file, 1 + len(nodes))
    return [ring_result(ring, case, values, data, name) for ring, case in enumerate(cases, start=1)]


def period_of(time, positive, negative, source):
    difference = positive - negative
    settled = time > 0.4 * time[-1]
    time, difference = time[settled], difference[settled]
    rising = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    if len(rising) < MEASURED_CYCLES + 3:
        fail(f"{source} shows {len(rising)} rising crossings after settling, the ring did not oscillate")
    fraction = -difference[rising] / (difference[rising + 1] - difference[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    cycles = np.diff(crossings[-MEASURED_CYCLES - 1:])
    if np.ptp(cycles) > 0.002 * np.mean(cycles):
        fail(f"{source} periods spread by {np.ptp(cycles) / np.mean(cycles) * 100:.2f} %, not settled")
    window = time >= crossings[-MEASURED_CYCLES - 1]
    return float(np.mean(cycles)), float(np.ptp(positive[settled][window]))


def ring_result(ring, case, values, data, source):
    load, bias, side, length = case
    label = f"{source} ring {ring} ({load:g} kOhm, {side:g} um)"
    time = data[:, 0]
    period, swing = period_of(time, data[:, 2 * ring - 1], data[:, 2 * ring], label)

    pair = {quantity: values[device(ring, "xa", quantity)] for quantity in
            ("cgg", "cgso", "cgdo", "cgbo", "capbd", "gm", "id", "vgs")}
    c_mim = values[f"@c.x{ring}s1.xca.c1[capacitance]"]
    c_poly = values[f"@c.x{ring}s1.xla.xc1.c0[capacitance]"]

    # Balanced point: each node carries one drain, the next stage's gate and one load end
    c_gate = pair["cgg"] + pair["cgso"] + pair["cgdo"] + pair["cgbo"]
    c_drain = pair["capbd"] + pair["cgdo"]
    c_node = c_mim + c_poly + c_gate + c_drain
    if min(c_mim, c_poly, c_gate, c_drain) <= 0:
        fail(f"{label} has a capacitance that is not positive")
    if abs(c_mim / mim_capacitance(side) - 1) > 0.001:
        fail(f"{label} MIM reads {c_mim * 1e15:.2f} fF against {mim_capacitance(side) * 1e15:.2f} fF")

    resistance = bias["resistance"]
    return {"r_load_kohm": resistance / 1e3,
            "load_length_um": length,
            "mim_side_um": side,
            "c_mim_ff": c_mim * 1e15,
            "c_node_ff": c_node * 1e15,
            "non_mim_pct": (c_node - c_mim) / c_node * 100,
            "tail_ua": bias["tail"] * 1e6,
            "swing_mv": swing * 1e3,
            "period_ns": period * 1e9,
            "freq_mhz": 1e-6 / period,
            "k_mim": period / (2 * STAGES * resistance * c_mim),
            "k_node": period / (2 * STAGES * resistance * c_node),
            "pair_vgs_v": pair["vgs"],
            "pair_gm_id": pair["gm"] / pair["id"],
            "pair_id_ua": pair["id"] * 1e6,
            "c_gate_ff": c_gate * 1e15,
            "c_drain_ff": c_drain * 1e15,
            "c_poly_ff": c_poly * 1e15}


def write_table(rows):
    TABLE.parent.mkdir(exist_ok=True)
    with open(TABLE, "w") as handle:
        handle.write("# generated by sizing/delay_table.py; do not edit\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in sorted(rows, key=lambda entry: (entry["r_load_kohm"], entry["mim_side_um"])):
            handle.write(",".join(f"{row[column]:.6g}" for column in COLUMNS) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Ring transients that fix k in T = 2 N k R_L C_N.")
    parser.add_argument("--run-dir", type=Path, help="folder for decks and raw data (default: a new temporary folder)")
    arguments = parser.parse_args()

    library = spice.library_path()
    run_dir = arguments.run_dir or Path(tempfile.mkdtemp(prefix="delay_table_"))
    run_dir.mkdir(parents=True, exist_ok=True)

    lengths = resistor_lengths(library, run_dir)
    bias = replica_bias(library, lengths, run_dir)
    for load in LOADS_KOHM:
        print(f"load {load:g} kOhm: l = {lengths[load]:.3f} um, {bias[load]['resistance']:.1f} ohm, "
              f"vtail = {bias[load]['vtail']:.4f} V, tail {bias[load]['tail'] * 1e6:.2f} uA")

    # Grid, one deck a load, two ngspice processes at most
    groups = [(f"ring_{load:g}k", [(load, bias[load], side, lengths[load]) for side in MIM_SIDES_UM])
              for load in LOADS_KOHM]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda group: ring_cases(*group, library, run_dir), groups))
    rows = [row for group in results for row in group]

    # MIM side for the target frequency, by secant steps on C_MIM from the grid
    load = CHOICE_LOAD_KOHM
    grid = sorted((row for row in rows if row["r_load_kohm"] == bias[load]["resistance"] / 1e3),
                  key=lambda row: row["c_mim_ff"])
    target_ns = 1e3 / TARGET_MHZ
    slope, intercept = np.polyfit([row["c_mim_ff"] for row in grid], [row["period_ns"] for row in grid], 1)
    capacitance = (target_ns - intercept) / slope
    choice = None
    for iteration in range(CHOICE_ITERATIONS):
        side = snap(mim_side(capacitance * 1e-15))
        if not MIM_SIDES_UM[0] <= side <= MIM_SIDES_UM[-1]:
            fail(f"{TARGET_MHZ} MHz needs a {side:.3f} um MIM, outside the swept sides")
        choice = ring_cases(f"ring_choice{iteration}", [(load, bias[load], side, lengths[load])], library, run_dir)[0]
        print(f"choice run {iteration}: side {side:.3f} um, {choice['freq_mhz']:.4f} MHz")
        error = choice["period_ns"] / target_ns - 1
        if abs(error) < CHOICE_TOLERANCE:
            break
        capacitance -= error * target_ns / slope
    else:
        fail(f"no MIM side within {CHOICE_TOLERANCE * 100:g} % of {TARGET_MHZ} MHz after {CHOICE_ITERATIONS} runs")
    if all(row["mim_side_um"] != choice["mim_side_um"] for row in grid):
        rows.append(choice)

    write_table(rows)
    print(f"wrote {TABLE.relative_to(SIZING.parent)}")
    for row in sorted(rows, key=lambda entry: (entry["r_load_kohm"], entry["mim_side_um"])):
        print(f"{row['r_load_kohm']:7.3f} kOhm {row['mim_side_um']:7.3f} um  {row['freq_mhz']:7.4f} MHz  "
              f"k_mim {row['k_mim']:.4f}  k_node {row['k_node']:.4f}  swing {row['swing_mv']:.0f} mV")
    print(f"choice at {load:g} kOhm: MIM {choice['mim_side_um']:.3f} um square, {choice['c_mim_ff']:.1f} fF, "
          f"node {choice['c_node_ff']:.1f} fF ({choice['non_mim_pct']:.2f} % not MIM: gate {choice['c_gate_ff']:.2f}, "
          f"drain {choice['c_drain_ff']:.2f}, poly {choice['c_poly_ff']:.2f} fF), "
          f"{choice['freq_mhz']:.4f} MHz, k_mim {choice['k_mim']:.4f}, k_node {choice['k_node']:.4f}")
    print(f"pair at balance: {choice['pair_id_ua']:.2f} uA a side, vgs {choice['pair_vgs_v']:.4f} V, "
          f"gm/id {choice['pair_gm_id']:.2f} /V")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        fail(error)
