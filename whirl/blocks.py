"""Block runs that give the frequency model its parameters at one corner."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from whirl import spice
from whirl.model import CODES, NOMINAL_CODE, NOMINAL_PATH, strip_sigma

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SCHEMATIC_CELLS = ("whirl_load.spice", "whirl_stage.spice", "whirl_replica.spice")

SWING_TARGET = 0.4
BLOCK_TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)
BITS = 4

# Ring nodes of the extracted core, by the names that Magic gives them
RING_NETS = ("outp", "outn", "xring_p1", "xring_n1", "xring_p2", "xring_n2", "xring_p3", "xring_n3")

# A frequency where the node admittance is mostly its capacitance
CAP_FREQUENCY = 10e6

# Ring transient, sized for code 0 at the slow corner (6.3 MHz); periods are taken from rise 8 on
RING_STOP = 3.2e-6
RING_STEP = 0.2e-9
RING_FIRST_RISE = 8
RING_RISES = 8
SETTLED = 0.005

# The loop must bring the replica near its 0.4 V swing, or it has not started
SWING_WINDOW = (0.3, 0.5)

# Values that a block deck echoes, written beside its log
VALUES_FILE = "values.txt"

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


class BlockError(Exception):
    pass


def bits(code):
    if code not in range(2 ** BITS):
        raise BlockError(f"code {code} is not a 4-bit code")
    return [(code >> bit) & 1 for bit in range(BITS)]


def header(settings):
    return [
        f'.include "{Path(settings["SIGNOFF_HEADER"]).resolve()}"',
        f'.include "{Path(settings["SIGNOFF_NETLIST"]).resolve()}"',
        *[f'.include "{CELLS / name}"' for name in SCHEMATIC_CELLS],
    ]


def trim_sources(code, vdd, prefix="vtrim", net="trim", inverted=False):
    lines = []
    for bit, level in enumerate(bits(code)):
        on = 1 - level if inverted else level
        lines.append(f"{prefix}{bit} {net}{bit} 0 {vdd * on:.6g}")
    return lines


def run(settings, name, title, body, control):
    """Run a deck in SIGNOFF_DIR and return the text of the values that it echoed.

    The values go to a file of their own, because ngspice's notes on stderr can land inside a
    line of stdout in the log.
    """
    folder = Path(settings["SIGNOFF_DIR"])
    written = folder / VALUES_FILE
    written.unlink(missing_ok=True)
    lines = [f"* whirl-clock model, {title}", *header(settings), *body, ".control", "set num_threads=1", *control, ".endc", ".end"]
    try:
        spice.run(folder, name, lines)
    except spice.SpiceError as error:
        raise BlockError(f"{title}: {error}") from None
    if not written.is_file():
        raise BlockError(f"{title}: the run wrote no {VALUES_FILE}, see {folder / name}.log")
    kept = folder / f"{name}_values.txt"
    written.replace(kept)
    return kept.read_text()


def echo(name, vector=None):
    return f'echo "{name} = $&{vector or name}" >> {VALUES_FILE}'


def positive_values(settings, name, title, body, control, names, unit):
    """Run a deck and read its printed values, each of which must be above zero."""
    text = run(settings, name, title, body, control)
    found = values(text, names, f"the {title} run")
    for figure, value in found.items():
        if value <= 0:
            raise BlockError(f"the {title} run gives {figure} = {value:.4g} {unit}")
    return found


def values(text, names, title):
    try:
        return spice.printed(text, names, title)
    except spice.SpiceError as error:
        raise BlockError(str(error)) from None


# Replica loops

@dataclass(frozen=True)
class Bias:
    """Tail gate, compensation gate and swing that a replica loop settles to."""

    vtail: float
    vcomp: float
    swing: float


@dataclass
class Operating:
    """Bias of the extracted replica and of a schematic one under their loops, by (code, temp, vdd)."""

    extracted: dict
    schematic: dict


def temperatures(corner_temp):
    """The block runs' temperatures, and the corner's own among them."""
    return sorted(set(BLOCK_TEMPS) | {float(corner_temp)})


def operating_points(vdd, corner_temp):
    """Every code at every temperature and the corner's supply, then code 8 at the corner's temperature and the other supplies."""
    points = [(code, point, vdd) for point in temperatures(corner_temp) for code in CODES]
    points += [(NOMINAL_CODE, float(corner_temp), supply) for supply in SUPPLIES if supply != vdd]
    return points


def temp_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def supply_name(vdd):
    return f"{vdd:g}".replace(".", "v")


def point_name(point):
    code, temp, vdd = point
    return f"code{code}_temp{temp_name(temp)}_vdd{supply_name(vdd)}"


def alter_trims(code, vdd, prefix="vtrim", inverted=False):
    lines = []
    for bit, level in enumerate(bits(code)):
        on = 1 - level if inverted else level
        lines.append(f"alter {prefix}{bit} dc={vdd * on:.6g}")
    return lines


def conditions(point, previous):
    """Control lines that move a run from the previous point's temperature and supply to this point's."""
    code, temp, vdd = point
    lines = []
    if previous is None or previous[1] != temp:
        lines.append(f"option temp={temp:g}")
    if previous is None or previous[2] != vdd:
        lines.append(f"alter vsupply dc={vdd:g}")
    return lines + alter_trims(code, vdd) + alter_trims(code, vdd, "vtrim_n", inverted=True)


def bias_echoes(suffix, rep="rep", vtail="vtail", vcomp="vcomp"):
    names = [f"vtail_{suffix}", f"vcomp_{suffix}", f"swing_{suffix}"]
    lines = [
        f"let {names[0]} = v({vtail})",
        f"let {names[1]} = v({vcomp})",
        f"let {names[2]} = v(vdd) - v({rep})",
        *[echo(name) for name in names],
    ]
    return lines, names


def settled_bias(found, suffix, title):
    bias = Bias(found[f"vtail_{suffix}"], found[f"vcomp_{suffix}"], found[f"swing_{suffix}"])
    if not SWING_WINDOW[0] <= bias.swing <= SWING_WINDOW[1]:
        raise BlockError(f"the loop run holds the {title} swing at {bias.swing:.4g} V, outside {SWING_WINDOW[0]} to "
                         f"{SWING_WINDOW[1]} V, so the loop has not started")
    return bias


def loop(settings, vdd, corner_temp):
    """Bias of the extracted replica and of a schematic one at every operating point.

    Each replica has its own op-amp and its own whirl_tempco on its tail gate, as in whirl_top.
    """
    points = operating_points(vdd, corner_temp)
    body = [
        f"vsupply vdd 0 {vdd}",
        f"vref vref 0 {vdd - SWING_TARGET:.6g}",
        *trim_sources(NOMINAL_CODE, vdd),
        *trim_sources(NOMINAL_CODE, vdd, prefix="vtrim_n", net="trim_n", inverted=True),
        "",
        "* extracted core",
        "xbias vdd 0 vbn whirl_bias",
        "xopamp vdd 0 rep vref vtail vbn whirl_opamp",
        "xcore vdd 0 vtail trim0 trim1 trim2 trim3 rep outp outn vcomp whirl_core",
        "xtempco vdd 0 vtail rep vcomp whirl_tempco",
        "",
        "* schematic replica",
        "xbias_schematic vdd 0 vbn_schematic whirl_bias",
        "xopamp_schematic vdd 0 rep_schematic vref vtail_schematic vbn_schematic whirl_opamp",
        "xreplica_schematic vdd 0 vtail_schematic trim_n0 trim_n1 trim_n2 trim_n3 rep_schematic vcomp_schematic whirl_replica",
        "xtempco_schematic vdd 0 vtail_schematic rep_schematic vcomp_schematic whirl_tempco",
    ]

    control, names, previous = [], [], None
    for point in points:
        control += conditions(point, previous)
        if previous is None or previous[2] != point[2]:
            control.append(f"alter vref dc={point[2] - SWING_TARGET:.6g}")
        control.append("op")
        for prefix, nodes in (("", {}), ("schematic_", {"rep": "rep_schematic", "vtail": "vtail_schematic", "vcomp": "vcomp_schematic"})):
            lines, printed = bias_echoes(prefix + point_name(point), **nodes)
            control += lines
            names += printed
        previous = point

    text = run(settings, "model_loop", "replica loops", body, control)
    found = values(text, names, "the loop run")

    extracted, schematic = {}, {}
    for point in points:
        code, temp, supply = point
        where = f"code {code}, {temp:g} C, {supply:g} V"
        extracted[point] = settled_bias(found, point_name(point), where)
        schematic[point] = settled_bias(found, f"schematic_{point_name(point)}", f"schematic {where}")
    return Operating(extracted, schematic)


# Loads

@dataclass
class Loads:
    """Chord resistances in ohm at the loop's swing, by (code, temp, vdd).

    effective holds the extracted replica load with its compensating device at the loop's vcomp,
    bare the same load with that device off, and schematic a schematic load with its compensation.
    """

    effective: dict
    bare: dict
    schematic: dict


def loads(settings, vdd, corner_temp, operating):
    """The extracted replica load at every operating point, at the loop's swing and compensation gate.

    The tails are off and rep is held at vdd - swing, so the load alone carries the current. A
    whirl_tempco on a copy of the loop's tail gate sets vcomp. A second core with vcomp at vdd
    gives the resistor alone, and a schematic load goes alongside for the ring constant.
    """
    points = operating_points(vdd, corner_temp)
    first, schematic = operating.extracted[points[0]], operating.schematic[points[0]]
    body = [
        f"vsupply vdd 0 {vdd}",
        "vtail vtail_off 0 0",
        *trim_sources(NOMINAL_CODE, vdd),
        f"vbias bias 0 {first.vtail:.6g}",
        "xtempco vdd 0 bias rep vcomp whirl_tempco",
        f"vrep rep 0 {vdd - first.swing:.6g}",
        "xcore vdd 0 vtail_off trim0 trim1 trim2 trim3 rep outp outn vcomp whirl_core",
        "",
        "* the same load with its compensating device off",
        f"vrep_bare rep_bare 0 {vdd - first.swing:.6g}",
        "xcore_bare vdd 0 vtail_off trim0 trim1 trim2 trim3 rep_bare outp_bare outn_bare vdd whirl_core",
        "",
        "* schematic load",
        *trim_sources(NOMINAL_CODE, vdd, prefix="vtrim_n", net="trim_n", inverted=True),
        f"vbias_schematic bias_schematic 0 {schematic.vtail:.6g}",
        "xtempco_schematic vdd 0 bias_schematic out vcomp_schematic whirl_tempco",
        f"vout out 0 {vdd - schematic.swing:.6g}",
        "xload vdd out trim_n0 trim_n1 trim_n2 trim_n3 0 vcomp_schematic whirl_load",
    ]

    control, names, previous = [], [], None
    for point in points:
        bias, schematic = operating.extracted[point], operating.schematic[point]
        supply = point[2]
        control += conditions(point, previous)
        control += [
            f"alter vbias dc={bias.vtail:.6g}",
            f"alter vrep dc={supply - bias.swing:.6g}",
            f"alter vrep_bare dc={supply - bias.swing:.6g}",
            f"alter vbias_schematic dc={schematic.vtail:.6g}",
            f"alter vout dc={supply - schematic.swing:.6g}",
            "op",
        ]
        name = f"r_{point_name(point)}"
        control += [
            f"let {name} = {bias.swing:.6g}/i(vrep)",
            f"let {name}_bare = {bias.swing:.6g}/i(vrep_bare)",
            f"let {name}_schematic = {schematic.swing:.6g}/i(vout)",
        ]
        for suffix in ("", "_bare", "_schematic"):
            control.append(echo(name + suffix))
            names.append(name + suffix)
        previous = point

    found = positive_values(settings, "model_loads", "load", body, control, names, "ohm")
    return Loads(*[{point: found[f"r_{point_name(point)}{suffix}"] for point in points} for suffix in ("", "_bare", "_schematic")])


# Node capacitance

def probed_core(netlist, folder):
    """A copy of the extracted whirl_core with its inner ring nodes brought out as ports."""
    lines = Path(netlist).read_text().splitlines()
    body, inside, ports = [], False, None
    for line in lines:
        match = SUBCKT.match(line)
        if match and match[1].lower() == "whirl_core":
            inside, ports = True, match[2].split()
            continue
        if inside:
            if ENDS.match(line):
                break
            body.append(line)
    if ports is None:
        raise BlockError(f"{netlist} has no subcircuit whirl_core")
    if not inside or not body:
        raise BlockError(f"whirl_core in {netlist} has no .ends or no devices")

    nets = set()
    for line in body:
        if line.strip() and not line.lstrip().startswith(("*", "+", ".")):
            nets.update(field.lower() for field in line.split()[1:])
    inner = [net for net in RING_NETS if net not in ports]
    missing = [net for net in inner if net not in nets]
    if missing:
        raise BlockError(f"whirl_core in {netlist} has no net {', '.join(missing)}; the model needs the extracted core")

    path = Path(folder) / "model_core_probed.spice"
    path.write_text("\n".join([
        "* whirl_core from the signoff netlist, inner ring nodes made ports for the model's AC run",
        f".subckt whirl_core_probed {' '.join(ports + inner)}",
        *body,
        ".ends whirl_core_probed",
    ]) + "\n")
    return path, ports, inner


def node_capacitance(settings, vdd, corner_temp, operating):
    """Capacitance of every ring node of the extracted core and of a schematic ring, with the tails off.

    The compensating devices sit at the vcomp that the loop gives at code 8, since their gate
    capacitance depends on it.
    """
    probed, ports, inner = probed_core(settings["SIGNOFF_NETLIST"], settings["SIGNOFF_DIR"])
    connections = {port: port for port in ports}
    connections.update({"vss": "0", "vtail": "vtail_off", "vcomp": "vcomp"})
    connections.update({net: f"node_{net}" for net in inner})
    outside = {net: connections[net] if net in connections else f"node_{net}" for net in RING_NETS}
    nominal = operating.extracted[NOMINAL_CODE, float(corner_temp), vdd]
    schematic = operating.schematic[NOMINAL_CODE, float(corner_temp), vdd]

    body = [
        f'.include "{probed}"',
        f"vsupply vdd 0 {vdd}",
        "vtail vtail_off 0 0",
        *trim_sources(NOMINAL_CODE, vdd),
        f"vbias bias 0 {nominal.vtail:.6g}",
        "xtempco vdd 0 bias vdd vcomp whirl_tempco",
        f"xcore {' '.join(connections[port] for port in ports + inner)} whirl_core_probed",
        "",
        "* schematic ring",
        *trim_sources(NOMINAL_CODE, vdd, prefix="vtrim_n", net="trim_n", inverted=True),
        f"vbias_schematic bias_schematic 0 {schematic.vtail:.6g}",
        "xtempco_schematic vdd 0 bias_schematic vdd vcomp_schematic whirl_tempco",
        *schematic_ring("vtail_off", "vcomp_schematic"),
        "",
        "* probes",
        *[f"iprobe{index} 0 {outside[net]} dc 0 ac 0" for index, net in enumerate(RING_NETS)],
        "iprobe_schematic 0 p1 dc 0 ac 0",
    ]

    control, names = [], []
    probes = [(f"iprobe{index}", outside[net], f"c_{net}") for index, net in enumerate(RING_NETS)]
    probes.append(("iprobe_schematic", "p1", "c_schematic"))
    for source, node, name in probes:
        control += [
            f"alter {source} acmag=1",
            f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
            f"let {name} = imag(1/v({node}))/(2*pi*{CAP_FREQUENCY:g})",
            echo(name),
            f"alter {source} acmag=0",
        ]
        names.append(name)

    found = positive_values(settings, "model_capacitance", "capacitance", body, control, names, "F")
    extracted = [found[f"c_{net}"] for net in RING_NETS]
    return sum(extracted) / len(extracted), extracted, found["c_schematic"]


# Ring constant

def schematic_ring(vtail, vcomp):
    trims = "trim_n0 trim_n1 trim_n2 trim_n3"
    return [
        f"xstage1 vdd 0 n4 p4 p1 n1 {vtail} {trims} {vcomp} whirl_stage",
        f"xstage2 vdd 0 p1 n1 p2 n2 {vtail} {trims} {vcomp} whirl_stage",
        f"xstage3 vdd 0 p2 n2 p3 n3 {vtail} {trims} {vcomp} whirl_stage",
        f"xstage4 vdd 0 p3 n3 p4 n4 {vtail} {trims} {vcomp} whirl_stage",
    ]


def settled_period(early, late, where):
    """The later of two mean periods, once the ring has settled."""
    if early <= 0 or late <= 0:
        raise BlockError(f"the ring run gives periods of {early:.4g} and {late:.4g} s {where}")
    if abs(late - early) / late > SETTLED:
        raise BlockError(f"the ring's period moves from {early * 1e9:.4g} to {late * 1e9:.4g} ns {where}, so it has not settled")
    return late


def ring(settings, operating, points):
    """Period and crossing slew of four schematic stages at each (code, temp, vdd) of points.

    The tail gate is held where the schematic replica loop puts it at that point, and a
    whirl_tempco on the same tail gate drives the compensation.
    """
    last = RING_FIRST_RISE + RING_RISES
    middle = RING_FIRST_RISE + RING_RISES // 2
    code, _, vdd = points[0]
    start = operating.schematic[points[0]]
    body = [
        f"vsupply vdd 0 {vdd}",
        f"vtail vtail 0 {start.vtail:.6g}",
        "xtempco vdd 0 vtail vdd vcomp whirl_tempco",
        *trim_sources(code, vdd, prefix="vtrim_n", net="trim_n", inverted=True),
        *schematic_ring("vtail", "vcomp"),
        f".ic v(p1)={vdd - start.swing:.6g} v(n1)={vdd:.6g}",
    ]

    control, names, previous = ["save v(p4) v(n4)"], [], None
    for point in points:
        suffix = point_name(point)
        code, temp, vdd = point
        if previous is None or previous[1] != temp:
            control.append(f"option temp={temp:g}")
        control += [
            f"alter vsupply dc={vdd:g}",
            *alter_trims(code, vdd, "vtrim_n", inverted=True),
            f"alter vtail dc={operating.schematic[point].vtail:.6g}",
            f"tran {RING_STEP:g} {RING_STOP:g}",
            f"meas tran first_{suffix} when v(p4)=v(n4) rise={RING_FIRST_RISE}",
            f"meas tran middle_{suffix} when v(p4)=v(n4) rise={middle}",
            f"meas tran last_{suffix} when v(p4)=v(n4) rise={last}",
            "let slope_p_wave = deriv(v(p4))",
            "let slope_n_wave = deriv(v(n4))",
            f"meas tran slope_p_{suffix} find slope_p_wave at=$&last_{suffix}",
            f"meas tran slope_n_{suffix} find slope_n_wave at=$&last_{suffix}",
            f"let early_{suffix} = (middle_{suffix} - first_{suffix})",
            f"let late_{suffix} = (last_{suffix} - middle_{suffix})",
            f"let slew_{suffix} = (slope_p_{suffix} - slope_n_{suffix})",
            *[echo(f"{name}_{suffix}") for name in ("early", "late", "slew")],
        ]
        names += [f"{name}_{suffix}" for name in ("early", "late", "slew")]
        previous = point
    text = run(settings, "model_ring", "schematic ring", body, control)
    found = values(text, names, "the ring run")

    half = RING_RISES // 2
    result = {}
    for point in points:
        suffix = point_name(point)
        where = "at code {}, {:g} C and {:g} V".format(*point)
        period = settled_period(found[f"early_{suffix}"] / half, found[f"late_{suffix}"] / half, where)
        slew = found[f"slew_{suffix}"]
        if slew <= 0:
            raise BlockError(f"the ring's differential slew at the crossing is {slew:.4g} V/s {where}")
        result[point] = (period, slew)
    return result


# Mismatch coefficients

KIT_PARAMETERS = {
    "body_coefficient": "sw_mm_sky130_fd_pr__res_high_po",
    "head_coefficient": "sw_mm_sky130_fd_pr__res_generic_po_head",
    "cap_coefficient": "sw_mm_cmim",
}

# Two strips of the load's width split its resistance into a part per length and the heads
SHORT_STRIP = 10.0
LONG_STRIP = 20.0

LOAD_STRIP = re.compile(r"^\s*x(\w+)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)", re.I)
MIM = re.compile(r"^\s*xcap_p\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", re.I)


def kit_coefficients(settings, width):
    """The kit's mismatch coefficients at this corner, and res_high_po per um and per pair of heads at this width."""
    body = [f"vparameter_{name} parameter_{name} 0 {{{parameter}}}" for name, parameter in KIT_PARAMETERS.items()]
    body += [f"rparameter_{name} parameter_{name} 0 1meg" for name in KIT_PARAMETERS]
    body += [
        "vshort short 0 1",
        f"xshort short 0 0 sky130_fd_pr__res_high_po w={width:g} l={SHORT_STRIP:g}",
        "vlong long 0 1",
        f"xlong long 0 0 sky130_fd_pr__res_high_po w={width:g} l={LONG_STRIP:g}",
    ]
    control = ["op"] + [echo(name, f"v(parameter_{name})") for name in KIT_PARAMETERS]
    # A source that drives current into the strip reads a negative branch current
    control += ["let r_short = -1/i(vshort)", "let r_long = -1/i(vlong)", echo("r_short"), echo("r_long")]
    text = run(settings, "model_kit", "kit coefficients", body, control)
    found = values(text, (*KIT_PARAMETERS, "r_short", "r_long"), "the kit run")

    per_um = (found["r_long"] - found["r_short"]) / (LONG_STRIP - SHORT_STRIP)
    heads = found["r_short"] - per_um * SHORT_STRIP
    if per_um <= 0 or heads <= 0:
        raise BlockError(f"the kit run splits res_high_po into {per_um:.4g} ohm/um and {heads:.4g} ohm of heads")
    return {name: found[name] for name in KIT_PARAMETERS} | {"ohm_per_um": per_um, "head_ohm": heads}


def strips(path=CELLS / "whirl_load.spice"):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LOAD_STRIP.match(line)
        if match:
            found[match[1].lower()] = (float(match[2]), float(match[3]))
    missing = [name for name in NOMINAL_PATH if name not in found]
    if missing:
        raise BlockError(f"{path} has no strip {', '.join(missing)}")
    return found


def node_capacitor(path=CELLS / "whirl_stage.spice"):
    for line in Path(path).read_text().splitlines():
        match = MIM.match(line)
        if match:
            return float(match[1]), float(match[2])
    raise BlockError(f"{path} has no node capacitor xcap_p")


def load_width():
    widths = {width for width, _ in strips().values()}
    if len(widths) != 1:
        raise BlockError(f"the load's strips have widths {sorted(widths)}, where the mismatch term takes one")
    return widths.pop()


def mismatch_sigmas(coefficients):
    """Relative sigma of one load at code 8 and of one node capacitor.

    The intercept of the two-strip run stands for the heads, so the body's few tenths of a
    micron beyond its drawn length count with them.
    """
    widths_lengths = strips()
    sigmas, total = [], 0.0
    for name in NOMINAL_PATH:
        width, length = widths_lengths[name]
        body = coefficients["ohm_per_um"] * length
        head = coefficients["head_ohm"]
        sigmas.append(strip_sigma(width, length, body, head, coefficients["body_coefficient"], coefficients["head_coefficient"]))
        total += body + head
    load = math.sqrt(sum(sigma * sigma for sigma in sigmas)) / total

    width, length = node_capacitor()
    cap = coefficients["cap_coefficient"] / math.sqrt(width * length)
    return load, cap
