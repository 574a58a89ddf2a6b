import re
import sys
from pathlib import Path

from primitives import ENDCAP, GRID, SD, Drawing, snap, spread

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/whirl_core.gds"


def load_segments():
    """Strips of whirl_load (name, um), the vdd end first, read from the schematic."""
    text = (ROOT / "cells/whirl_load.spice").read_text()
    found = re.findall(r"^x(seg\d|fixed_\w)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=([\d.]+)\s+l=([\d.]+)",
                       text, re.M)
    widths = {float(width) for name, width, length in found}
    if len(found) != 6 or widths != {STRIP_WIDTH}:
        raise SystemExit(f"whirl_load.spice: expected six res_high_po strips of w={STRIP_WIDTH}, found {found}")
    return [(name, float(length)) for name, width, length in found]


STRIP_WIDTH = 1.41
SEGMENTS = load_segments()
# Net at the lower end of each strip
TAPS = {"seg3": "tap3", "seg2": "tap2", "seg1": "tap1", "seg0": "tap0", "fixed_a": "mid", "fixed_b": "out"}

# Array columns. Each stage's two loads mirror about the replica.
COLUMNS = ["dummy", "1p", "2p", "3p", "4p", "rep", "4n", "3n", "2n", "1n", "dummy"]

# Ring node of each load column
NODES = {"1p": "p1", "2p": "p2", "3p": "p3", "4p": "outp",
         "1n": "n1", "2n": "n2", "3n": "n3", "4n": "outn", "rep": "rep"}

# Node capacitors by row, p side left and n side right
CAPACITORS = [("p1", "n1"), ("p2", "n2"), ("p3", "n3"), ("outp", "outn")]


def node_capacitor_side():
    """Side of the square node MIM (um), read from the schematic, which LVS holds it to."""
    text = (ROOT / "cells/whirl_stage.spice").read_text()
    found = re.findall(r"^xcap_[pn]\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", text, re.M)
    sides = {float(value) for pair in found for value in pair}
    if len(found) != 2 or len(sides) != 1:
        raise SystemExit(f"whirl_stage.spice: expected two square cap_mim_m3_1 of one size, found {found}")
    return sides.pop()


CAP_SIDE = node_capacitor_side()


def compensation_device():
    """Finger width, length and finger count of xcomp (um), read from the load's schematic."""
    text = (ROOT / "cells/whirl_load.spice").read_text()
    found = re.search(r"^xcomp\s+out\s+comp\s+vdd\s+vdd\s+sky130_fd_pr__pfet_01v8\s+(.*)$", text, re.M)
    if not found:
        raise SystemExit("whirl_load.spice: expected xcomp out comp vdd vdd sky130_fd_pr__pfet_01v8")
    values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", found.group(1)))
    width, length, count = float(values["w"]), float(values["l"]), int(float(values.get("nf", 1)))
    finger = width / count
    if abs(finger - snap(finger)) > 1e-6 or abs(length - snap(length)) > 1e-6:
        raise SystemExit(f"whirl_load.spice: xcomp w/nf={finger} and l={length} must lie on the {GRID} um grid")
    if 2 * COMP_REGION + length + 0.27 > PITCH + 1e-6:
        raise SystemExit(f"whirl_load.spice: xcomp l={length} leaves no 0.27 um between the columns' fingers")

    # Each finger has a drain and a source of its own, as Magic extracts them.
    area, perimeter = round(width * COMP_REGION, 4), round(2 * width + 2 * count * COMP_REGION, 4)
    drawn = {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    if any(abs(float(values.get(key, -1)) - value) > 1e-3 for key, value in drawn.items()):
        wanted = " ".join(f"{key}={value:g}" for key, value in drawn.items())
        print(f"whirl_load.spice: xcomp should read {wanted} for the drawn fingers", file=sys.stderr)
    return snap(finger), length, count


# Stage k: pair A has gate inp and drain outn, pair B gate inn and drain outp.
# The last stage wraps crossed into the first.
STAGES = {
    1: dict(ga="outn", gb="outp", da="n1", db="p1"),
    2: dict(ga="p1", gb="n1", da="n2", db="p2"),
    3: dict(ga="p2", gb="n2", da="n3", db="p3"),
    4: dict(ga="p3", gb="n3", da="outn", db="outp"),
}
# Pair row and tail row, left to right
PAIR_ORDER = [1, 2, "rep", 3, 4]

# Routing channel under the array, one met3 track a ring node. The two nodes of a stage are
# kept apart, since coupling between them counts twice.
CHANNEL = ["rep", "p1", "p2", "p3", "outp", "n1", "n2", "n3", "outn"]
TRACK_PITCH = 1.6


drawing = Drawing("whirl_core")
cell = drawing.cell
rect, square, label, hline, vline = drawing.rect, drawing.square, drawing.label, drawing.hline, drawing.vline
mcon, via1, via2, via3, gate_contact = drawing.mcon, drawing.via1, drawing.via2, drawing.via3, drawing.gate_contact
fingers, region_metal, tap_strip, tap_column = drawing.fingers, drawing.region_metal, drawing.tap_strip, drawing.tap_column


# Load array

PITCH = 1.9         # column pitch, room for five met2 tracks
HEAD = 2.08         # poly beyond the body: one 2.0 um licon slot and its 0.08 um surround
ROW_GAP = 0.3       # poly end to poly end between rows
RPM_MARGIN = 0.2
TRACK = {"tap3": -0.68, "tap1": -0.34, "out": 0.0, "tap0": 0.34, "tap2": 0.68}


def column_x(column):
    return snap(RPM_MARGIN + STRIP_WIDTH / 2 + column * PITCH)


def array_rows():
    """(name, length, poly bottom, poly top) from the node end up."""
    rows, y = [], RPM_MARGIN
    for name, length in reversed(SEGMENTS):
        top = snap(y + length + 2 * HEAD)
        rows.append((name, length, snap(y), top))
        y = top + ROW_GAP
    return rows


def strip(x, bottom, length):
    top = bottom + length + 2 * HEAD
    rect("POLY", x - STRIP_WIDTH / 2, bottom, x + STRIP_WIDTH / 2, top)
    rect("POLYRES", x - STRIP_WIDTH / 2, bottom + HEAD, x + STRIP_WIDTH / 2, top - HEAD)
    for side in (-1, 1):
        for y0 in (bottom + 0.08, top - HEAD):
            rect("CONT", x + side * 0.26, y0, x + side * 0.45, y0 + 2.0)


def head_metal(x, y0, y1, half):
    """li and met1 over a head or over two facing heads, y0 and y1 at the li ends."""
    rect("LI", x - STRIP_WIDTH / 2, y0, x + STRIP_WIDTH / 2, y1)
    for y in spread(y0 + 0.06, y1 - 0.06, 0.17, 0.36):
        for dx in (-0.54, -0.18, 0.18, 0.54):
            square("MCON", x + dx, y, 0.17)
    rect("MET1", x - half, y0, x + half, y1)


def load_array():
    """Strips, heads and the via of each tap. Returns {(column, net): (x, y)} of each via,
    the array's right edge and its top, and the y span of the vdd rail."""
    rows = array_rows()
    right = snap(2 * RPM_MARGIN + STRIP_WIDTH + (len(COLUMNS) - 1) * PITCH)
    top = rows[-1][3] + RPM_MARGIN
    rect("RPM", 0, 0, right, top)
    rect("PSDM", RPM_MARGIN - 0.11, RPM_MARGIN - 0.11, right - RPM_MARGIN + 0.11, top - RPM_MARGIN + 0.11)
    rect("NPC", RPM_MARGIN - 0.095, RPM_MARGIN - 0.095, right - RPM_MARGIN + 0.095, top - RPM_MARGIN + 0.095)

    # Junctions: net, li bottom, li top, and the y of its vias
    junctions = [("out", rows[0][2], rows[0][2] + HEAD, rows[0][2] + 1.0)]
    for (name, length, bottom, top_row), upper in zip(rows, rows[1:]):
        y0, y1 = top_row - HEAD - 0.08, upper[2] + HEAD + 0.08
        junctions.append((TAPS[upper[0]], y0, y1, (top_row + upper[2]) / 2))
    vdd_bottom = rows[-1][3] - HEAD - 0.08

    vias = {}
    for column, kind in enumerate(COLUMNS):
        x = column_x(column)
        for name, length, bottom, top_row in rows:
            strip(x, bottom, length)
        for net, y0, y1, yv in junctions:
            head_metal(x, y0, y1, 0.655 if net == "out" else 0.84)
        head_metal(x, vdd_bottom, rows[-1][3], 0.655)
        if kind == "dummy":
            # every head of a dummy on vdd, so each strip is shorted
            for net, y0, y1, yv in junctions:
                via1(x, yv)
            via1(x, rows[-1][3] - 1.0)
            vline("MET2", x, junctions[0][3] - 0.165, rows[-1][3] - 0.835, 0.14)
            continue
        for net, y0, y1, yv in junctions:
            if net in TRACK:
                via1(x + TRACK[net], yv)
                vias[(kind, net)] = (snap(x + TRACK[net]), snap(yv))

    # vdd rail over the top heads
    rail = (vdd_bottom, rows[-1][3])
    rect("MET1", RPM_MARGIN, rail[0], right - RPM_MARGIN, rail[1])
    return vias, right, top, rail


# Trim switches above the array, in one n-well

SWITCH_ROWS = [
    # name, diffusion bottom above the well edge, width, regions left to right
    ("switch0", 1.6, 3.0, ["tap1", "tap0"]),
    ("switch1", 6.0, 4.0, ["tap1", "tap2"]),
    ("switch2", 11.4, 6.0, ["tap3", "tap2"]),
    ("switch3a", 19.8, 6.0, ["vdd", "tap3", "vdd"]),
    ("switch3b", 26.7, 6.0, ["vdd", "tap3", "vdd"]),
]
# Gate line of each trim bit, above its row; bit 3 runs between its two rows
GATE_LINES = [5.05, 10.45, 17.85, 26.25]
WELL_TAPS = [0.6, 18.8, 33.7]
TAP3_JOG = 18.3
WELL_TOP = 34.3
VDD_SPINE = 1.4


def switch_block(vias, base):
    """Four switches a load, each row one bit across all nine loads. Returns the gate line heights."""
    lines = [base + y for y in GATE_LINES]
    ends = {}
    for column, kind in enumerate(COLUMNS):
        if kind == "dummy":
            continue
        x = column_x(column)
        for name, bottom, width, nets in SWITCH_ROWS:
            y0 = base + bottom
            middle = y0 + width / 2
            if len(nets) == 2:
                centres, gates = fingers("p", x - 0.405, y0, width, nets)
                for centre, net in zip(centres, nets):
                    track = x + TRACK[net]
                    region_metal(centre, y0, y0 + width)
                    rect("MET1", min(centre - 0.115, track - 0.13), middle - 0.165,
                         max(centre + 0.115, track + 0.13), middle + 0.165)
                    via1(track, middle)
                    ends[(kind, net)] = max(ends.get((kind, net), middle), middle)
                line = lines[int(name[-1])]
                rect("POLY", x - 0.075, y0 + width, x + 0.075, line)
                gate_contact(x, line, li=False)
                continue

            # bit 3: two fingers a row, vdd at both ends, tap3 in the middle
            centres, gates = fingers("p", x - 0.645, y0, width, nets)
            region_metal(x, y0, y0 + width)
            via1(x, middle)
            ends[(kind, "tap3")] = middle
            line = lines[3]
            for gate in gates:
                if name.endswith("a"):
                    rect("POLY", gate[0], y0 + width, gate[1], line)
                else:
                    rect("POLY", gate[0], line, gate[1], y0)
            if name.endswith("a"):
                rect("POLY", x - 0.315, line - 0.165, x + 0.315, line + 0.165)
                gate_contact(x, line, li=False)
            well_tap = base + (WELL_TAPS[1] if name.endswith("a") else WELL_TAPS[2])
            for centre in (centres[0], centres[2]):
                rect("LI", centre - 0.085, min(well_tap, y0), centre + 0.085, max(well_tap, y0 + width))

        # tap tracks from the array up to their switches
        for net in ("tap0", "tap1", "tap2"):
            vx, vy = vias[(kind, net)]
            vline("MET2", vx, vy, ends[(kind, net)], 0.14)
        vx, vy = vias[(kind, "tap3")]
        jog = base + TAP3_JOG
        vline("MET2", vx, vy, jog + 0.1, 0.14)
        hline("MET2", vx - 0.07, x + 0.07, jog, 0.2)
        vline("MET2", x, jog - 0.1, ends[(kind, "tap3")], 0.14)

    last = column_x(len(COLUMNS) - 2)
    # one implant over each bit-3 row, the islands are closer than its spacing
    for name, bottom, width, nets in SWITCH_ROWS[3:]:
        rect("PSDM", column_x(1) - 0.77, base + bottom - 0.125, last + 0.77, base + bottom + width + 0.125)
    for y in WELL_TAPS:
        tap_strip("n", VDD_SPINE - 0.2, last + 1.4, base + y)
    return lines, last


# Trim inverters, left of the switches

INVERTER_X = [-8.0, -6.0, -4.0, -2.0]


def inverters(base, lines, vss_x):
    for bit, x in enumerate(INVERTER_X):
        out = x + 0.24
        fingers("n", x - 0.405, base - 1.0, 0.42, ["vss", "out"])
        fingers("p", x - 0.405, base + 0.4, 0.84, ["vdd", "out"])
        rect("POLY", x - 0.075, base - 1.0 - ENDCAP, x + 0.075, base + 1.24 + ENDCAP)

        # input pad between the two devices
        rect("POLY", x - 0.715, base - 0.265, x + 0.075, base + 0.065)
        gate_contact(x - 0.55, base - 0.1)
        square("MCON", x - 0.55, base - 0.1, 0.17)
        square("MET1", x - 0.55, base - 0.1, 0.4)
        label("MET1", f"trim{bit}", x - 0.55, base - 0.1)

        # supplies to the rails, output up to its gate line
        rect("LI", x - 0.325, base - 1.6, x - 0.155, base - 0.6)
        rect("LI", x - 0.325, base + 0.9, x - 0.155, base + 2.0)
        rect("LI", out - 0.085, base - 0.9, out + 0.085, base + 0.6)
        mcon(out, base - 0.1)
        via1(out, base - 0.1)
        vline("MET2", out, base - 0.1, lines[bit], 0.14)
        via1(out, lines[bit])
        mcon(out, lines[bit])

    tap_strip("p", vss_x - 0.25, INVERTER_X[-1] + 0.7, base - 1.6)
    tap_strip("n", INVERTER_X[0] - 0.9, INVERTER_X[-1] + 0.7, base + 2.0)
    hline("MET1", INVERTER_X[-1] + 0.7, VDD_SPINE + 0.165, base + 2.0, 0.33)


# Temperature compensation under the array, in its own n-well

COMP_REGION = 0.29  # contacted source or drain, licon 0.06 from each side
COMP_TAP = -0.8     # top rail, clear of the resistor heads
TAP_TO_DIFF = 0.5   # rail centre to diffusion, room for both implants
LINE_TO_TAP = 0.6   # gate line to the next rail
COMP_FINGER, COMP_LENGTH, COMP_COUNT = compensation_device()


def tap_rail(x0, x1, y, metal):
    """An n-tap row under li, with a met1 rail over it when metal is set."""
    rect("TAP", x0, y - 0.165, x1, y + 0.165)
    rect("NSDM", x0 - 0.125, y - 0.29, x1 + 0.125, y + 0.29)
    rect("LI", x0, y - 0.085, x1, y + 0.085)
    for x in spread(x0 + 0.12, x1 - 0.12, 0.17, 0.34):
        square("CONT", x, y, 0.17)
    if metal:
        for x in spread(x0 + 0.06, x1 - 0.06, 0.17, 0.36):
            square("MCON", x, y, 0.17)
        rect("MET1", x0, y - 0.165, x1, y + 0.165)


def compensation_block():
    """One finger of each xcomp a row, under its load's column, the drain on the column's centre
    line below the out lane. Each row has an n-tap rail on vdd above it and its gate line below,
    then the next rail. Returns the y of each drain's via to its out lane, the gate lines, the x
    of the first active gate and of the block's right end, and the well's bottom."""
    rows, lines, rails = [], [], [COMP_TAP]
    for index in range(COMP_COUNT):
        top = rails[-1] - TAP_TO_DIFF
        bottom = snap(top - COMP_FINGER)
        rows.append((bottom, snap(top)))
        lines.append(snap(bottom - BAR))
        rails.append(snap(bottom - BAR - LINE_TO_TAP))

    drain_source = COMP_REGION + COMP_LENGTH        # drain centre to source centre
    gate_offset = (COMP_REGION + COMP_LENGTH) / 2   # drain centre to gate centre
    left = column_x(0) - COMP_REGION / 2 - drain_source
    right = column_x(len(COLUMNS) - 1) + COMP_REGION / 2
    # met1 only on the outer rails, so the drains cross the inner ones
    outer = (rails[0], rails[-1])
    for y in rails:
        tap_rail(left, right, y, metal=y in outer)
    for bottom, top in rows:
        rect("PSDM", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    well_bottom = snap(rails[-1] - 0.465)
    rect("NWELL", left - 0.3, well_bottom, right + 0.3, COMP_TAP + 0.465)

    drain_top, drain_bottom = rows[0][1] - 0.2, rows[-1][0] + 0.2
    lane_via = snap(drain_top - 0.3)
    for column, kind in enumerate(COLUMNS):
        x = column_x(column)
        source = snap(x - drain_source)
        gate = snap(x - gate_offset)
        for (bottom, top), line in zip(rows, lines):
            rect("DIFF", source - COMP_REGION / 2, bottom, x + COMP_REGION / 2, top)
            cuts = spread(bottom + 0.06, top - 0.06, 0.17, 0.34)
            for centre in (source, x):
                for y in cuts:
                    square("CONT", centre, y, 0.17)
                rect("LI", centre - 0.085, cuts[0] - 0.165, centre + 0.085, cuts[-1] + 0.165)
            region_metal(x, bottom, top)
            rect("LI", source - 0.085, cuts[-1], source + 0.085, top + TAP_TO_DIFF)
            rect("POLY", gate - COMP_LENGTH / 2, line, gate + COMP_LENGTH / 2, top + ENDCAP)
            gate_contact(gate, line)
            if kind == "dummy":
                hline("LI", gate, x + 0.085, line, 0.17)
                vline("LI", x, line, cuts[0], 0.17)

        # drain on met1 through every row, a dummy's from rail to rail
        if kind == "dummy":
            vline("MET1", x, rails[-1], rails[0], 0.23)
            for y in rails[1:-1]:
                mcon(x, y)
            continue
        vline("MET1", x, drain_bottom, drain_top, 0.23)
        via1(x, lane_via)

    # one li gate line a row across the active columns
    first, last = column_x(1) - gate_offset, column_x(len(COLUMNS) - 2) - gate_offset
    for line in lines:
        hline("LI", first - 0.165, last + 0.165, line, 0.17)
    return lane_via, lines, first, right, well_bottom


# Pairs and tails under the channel

TAIL_LENGTH = 2.0
TAIL_WIDTH = 4.0    # two fingers of 4 um make the 8 um tail
PAIR_WIDTH = 3.0    # two fingers of 3 um make each 6 um pair device
PAIR_ABOVE_TAIL = 5.8
BAR = 0.55          # gate bar centre from the diffusion edge
TAIL_JOIN = 1.1     # pair source li below the pair diffusion
LANE_VIA = 1.1      # via1 of each lane above the pair diffusion


def pairs_and_tails(x0, tail_bottom, vss_rail):
    """Returns [(net, x, y)] for each met2 lane's lower end, and the x of the row's right end."""
    lanes = []
    nets = ["vss", "vss"]
    for item in PAIR_ORDER:
        nets += [f"tail{item}", "vss"]
    nets += ["vss"]
    top = tail_bottom + TAIL_WIDTH
    reach = top - 0.3  # into the region's li
    centres, gates = fingers("n", x0, tail_bottom, TAIL_WIDTH, nets, TAIL_LENGTH)

    # vtail bar under the active gates, dummies at the row ends apart
    bar = tail_bottom - 0.45
    for gate in gates[1:-1]:
        rect("POLY", gate[0], bar, gate[1], tail_bottom)
    rect("POLY", gates[1][0], bar - 0.165, gates[-2][1], bar + 0.165)
    for index, net in enumerate(nets):
        if net.startswith("tail"):
            gate_contact(centres[index], bar, li=False)
    hline("LI", x0 - 1.3, centres[-1] + 0.085, bar, 0.17)
    mcon(x0 - 1.0, bar)
    square("MET1", x0 - 1.0, bar, 0.5)
    label("MET1", "vtail", x0 - 1.0, bar)

    # dummy tails: gate to the outer vss region
    contact = top + 0.45
    for gate, outer in ((gates[0], centres[0]), (gates[-1], centres[-1])):
        middle = (gate[0] + gate[1]) / 2
        rect("POLY", gate[0], top, gate[1], contact + 0.165)
        gate_contact(middle, contact)
        rect("LI", min(outer, middle) - 0.085, contact - 0.085, max(outer, middle) + 0.085, contact + 0.085)
        rect("LI", outer - 0.085, reach, outer + 0.085, contact + 0.085)

    # vss regions down to the rail
    for index, net in enumerate(nets):
        if net == "vss":
            low, high = region_metal(centres[index], tail_bottom, top)
            rect("MET1", centres[index] - 0.115, vss_rail, centres[index] + 0.115, low)

    bottom = tail_bottom + PAIR_ABOVE_TAIL
    pair_top = bottom + PAIR_WIDTH
    lane_y = pair_top + LANE_VIA

    def lane_up(x, net):
        """Drain region at x: mcons, met1 up to a via1 and the lane's foot."""
        low, high = region_metal(x, bottom, pair_top)
        rect("MET1", x - 0.115, low, x + 0.115, lane_y)
        via1(x, lane_y)
        lanes.append((net, x, lane_y))

    def dummy_pair(x):
        centres_d, gates_d = fingers("n", x - 0.405, bottom, PAIR_WIDTH, ["vss", "vss"])
        rect("POLY", x - 0.075, pair_top, x + 0.075, pair_top + BAR)
        gate_contact(x, pair_top + BAR)
        rect("LI", x - 0.325, pair_top - 0.3, x - 0.155, pair_top + BAR + 0.085)
        # one li block down to the tail dummy's contact, so no notch is left
        for centre in centres_d:
            rect("LI", centre - 0.085, bottom - TAIL_JOIN, centre + 0.085, bottom + 0.3)
        rect("LI", x - 0.325, top + 0.365, x + 0.325, bottom - TAIL_JOIN + 0.085)
        rect("LI", x - 0.085, reach, x + 0.085, top + 0.365)

    dummy_pair(centres[0])
    dummy_pair(centres[-1])

    # p-taps between the pairs, on the tail row's vss regions
    for index in range(1, len(nets) - 1, 2):
        x = centres[index]
        tap_column(x, bottom, pair_top)
        rect("LI", x - 0.085, reach, x + 0.085, bottom)

    for position, item in enumerate(PAIR_ORDER):
        x = centres[2 + 2 * position]
        # pair sources straight down to the tail drain
        if item == "rep":
            fingers("n", x - 0.645, bottom, PAIR_WIDTH, ["rep", "tail", "rep"])
            rect("LI", x - 0.085, reach, x + 0.085, bottom + 0.3)
            for gate_x in (x - 0.315, x + 0.165):
                rect("POLY", gate_x, pair_top, gate_x + 0.15, pair_top + BAR)
            rect("POLY", x - 0.315, pair_top + BAR - 0.165, x + 1.265, pair_top + BAR + 0.165)
            gate_contact(x + 1.1, pair_top + BAR)
            mcon(x + 1.1, pair_top + BAR)
            via1(x + 1.1, pair_top + BAR)
            lanes.append(("vdd", x + 1.1, pair_top + BAR))
            lane_up(x - 0.48, "rep")
            lane_up(x + 0.48, "rep")
            continue

        stage = STAGES[item]
        # ABBA: A at both ends, B in the middle, drains of A outermost
        fingers("n", x - 1.125, bottom, PAIR_WIDTH,
                [stage["da"], "tail", stage["db"], "tail", stage["da"]])
        gates = [(x - 0.795, x - 0.645), (x - 0.315, x - 0.165), (x + 0.165, x + 0.315), (x + 0.645, x + 0.795)]
        for centre in (x - 0.48, x + 0.48):
            rect("LI", centre - 0.085, bottom - TAIL_JOIN - 0.085, centre + 0.085, bottom + 0.3)
        hline("LI", x - 0.565, x + 0.565, bottom - TAIL_JOIN, 0.17)
        rect("LI", x - 0.085, reach, x + 0.085, bottom - TAIL_JOIN)

        # B gates joined above, out through li to the free column over the left source
        for gate in gates[1:3]:
            rect("POLY", gate[0], pair_top, gate[1], pair_top + BAR)
        rect("POLY", x - 0.315, pair_top + BAR - 0.165, x + 0.315, pair_top + BAR + 0.165)
        gate_contact(x, pair_top + BAR)
        hline("LI", x - 0.565, x, pair_top + BAR, 0.17)
        mcon(x - 0.48, pair_top + BAR)
        rect("MET1", x - 0.61, pair_top + BAR - 0.115, x - 0.35, lane_y)
        via1(x - 0.48, lane_y)
        lanes.append((stage["gb"], x - 0.48, lane_y))

        # A gates joined below, out on met1 to a lane beside the pair
        for gate in (gates[0], gates[3]):
            rect("POLY", gate[0], bottom - BAR, gate[1], bottom)
        rect("POLY", x - 0.795, bottom - BAR - 0.165, x + 0.795, bottom - BAR + 0.165)
        gate_contact(x, bottom - BAR)
        mcon(x, bottom - BAR)
        hline("MET1", x - 0.145, x + 1.78, bottom - BAR, 0.33)
        via1(x + 1.65, bottom - BAR)
        lanes.append((stage["ga"], x + 1.65, bottom - BAR))

        lane_up(x - 0.96, stage["da"])
        lane_up(x, stage["db"])
        lane_up(x + 0.96, stage["da"])

    return lanes, centres[-1] + 0.165


# Node capacitors

CAP_GAP = 1.8       # capm to capm between rows
CAP_COLUMN_GAP = 11.0  # room for the n lanes
LANE_PITCH = 2.5    # wide, so neighbouring nodes couple little
PLATE_MARGIN = 0.3  # met3 plate beyond the capm


def capacitors(x0, y0):
    """2 x 4 MIMs, p nodes in the left column and n nodes in the right. Each top plate is
    contacted by four via3 under a small met4 pad at its left edge, joined to the node's lane
    left of its column. Returns [(net, x, y)] of each lane's top end and the x span of each
    column's capm."""
    lanes = []
    right_x0 = snap(x0 + CAP_SIDE + CAP_COLUMN_GAP)
    right_x1 = right_x0 + CAP_SIDE
    for row, pair in enumerate(CAPACITORS):
        yb = y0 + row * (CAP_SIDE + CAP_GAP)
        middle = snap(yb + CAP_SIDE / 2)
        for side, (net, xb) in enumerate(zip(pair, (x0, right_x0))):
            rect("CAPM", xb, yb, xb + CAP_SIDE, yb + CAP_SIDE)
            # Magic counts met4 over the capm against the met3 plate, though the capm shields it,
            # so the top plate carries met4 only where its vias are.
            for vx in (xb + 0.5, xb + 1.1):
                for vy in (middle - 0.3, middle + 0.3):
                    square("VIA3", vx, vy, 0.2)
            # the lowest row's lane nearest its column, so no strip crosses a lane
            lx = snap(xb - 1.2 - LANE_PITCH * row)
            rect("MET4", lx - 0.2, middle - 0.5, xb + 1.4, middle + 0.5)
            lanes.append((net, lx, middle + 0.5))
    return lanes, [(x0, x0 + CAP_SIDE), (right_x0, right_x1)]


def main():
    vias, right, top, rail = load_array()
    base = top + 2.4
    lines, last = switch_block(vias, base)

    # vdd: spine through the switch block down to the array rail
    vline("MET1", VDD_SPINE, rail[0], base + WELL_TAPS[-1] + 0.165, 0.33)
    rect("NWELL", INVERTER_X[0] - 1.3, base, last + 2.0, base + WELL_TOP)

    vss_x = -10.5
    inverters(base, lines, vss_x)
    for bit, line in enumerate(lines):
        hline("LI", INVERTER_X[bit] + 0.155, last + 0.165, line, 0.17)

    # Compensation devices under the array, their gate line out to a met2 pad at the left edge
    drain_via, comp_lines, comp_gate, comp_right, comp_bottom = compensation_block()
    for line in comp_lines:
        mcon(comp_gate, line)
        via1(comp_gate, line)
    if len(comp_lines) > 1:
        vline("MET2", comp_gate, comp_lines[-1], comp_lines[0], 0.14)
    hline("MET2", vss_x - 0.25, comp_gate, comp_lines[0], 0.3)
    rect("MET2", vss_x - 0.25, comp_lines[0] - 0.25, vss_x + 0.75, comp_lines[0] + 0.25)
    label("MET2", "vcomp", vss_x, comp_lines[0])

    # Channel, pairs and tails
    channel_top = -1.6
    track_y = {net: snap(channel_top - TRACK_PITCH * index) for index, net in enumerate(CHANNEL)}
    tail_bottom = snap(min(track_y.values()) - 0.5 - LANE_VIA - PAIR_WIDTH - PAIR_ABOVE_TAIL)
    vss_rail = min(tail_bottom - 1.5, comp_bottom - 0.6)
    pair_lanes, row_right = pairs_and_tails(24.0, tail_bottom, vss_rail)
    tap_strip("p", vss_x - 0.25, row_right + 0.5, vss_rail)
    vline("MET1", vss_x, vss_rail, base - 1.6, 0.5)
    label("MET1", "vss", vss_x, vss_rail)

    # MIM plate on vdd, joined to the array rail
    cap_x0, cap_y0 = 30.0, 1.5
    plate_x0 = cap_x0 - PLATE_MARGIN
    cap_lanes, columns = capacitors(cap_x0, cap_y0)
    # one plate a column, so the n lanes between them run over the field, bridged above the top row
    for x0, x1 in columns:
        rect("MET3", x0 - PLATE_MARGIN, -0.6, x1 + PLATE_MARGIN, rail[1])
    bridge = cap_y0 + 4 * CAP_SIDE + 3 * CAP_GAP + 1.5
    rect("MET3", columns[0][1], bridge, columns[1][0], rail[1])
    rect("MET1", right - RPM_MARGIN, rail[0], plate_x0 + 0.7, rail[1])
    rail_middle = snap((rail[0] + rail[1]) / 2)
    via1(plate_x0 + 0.4, rail_middle)
    via2(plate_x0 + 0.4, rail_middle)
    label("MET1", "vdd", column_x(5), rail_middle)

    # the compensation block's top rail to the plate's corner
    hline("MET1", comp_right, plate_x0 + 0.63, COMP_TAP, 0.33)
    via1(plate_x0 + 0.5, COMP_TAP)
    vline("MET2", plate_x0 + 0.5, COMP_TAP, -0.3, 0.26)
    via2(plate_x0 + 0.5, -0.3)

    # Tracks: array outputs from above on met2, pair lanes from below on met2, MIM lanes on met4
    users = {net: [] for net in CHANNEL}
    for column, kind in enumerate(COLUMNS):
        if kind != "dummy":
            x, y = vias[(kind, "out")]
            net = NODES[kind]
            vline("MET2", x, min(track_y[net], drain_via), y, 0.14)
            via2(x, track_y[net])
            users[net].append(x)
    for net, x, y in pair_lanes:
        if net == "vdd":
            vline("MET2", x, y, -0.3, 0.2)
            via2(x, -0.3)
            continue
        vline("MET2", x, y, track_y[net], 0.2)
        via2(x, track_y[net])
        users[net].append(x)
    for net, x, y in cap_lanes:
        vline("MET4", x, track_y[net], y, 0.4)
        via3(x, track_y[net])
        users[net].append(x)
    for net, xs in users.items():
        hline("MET3", min(xs) - 0.3, max(xs) + 0.3, track_y[net], 0.3)
        if net in ("outp", "outn", "rep"):
            label("MET3", net, min(xs), track_y[net])

    drawing.write(OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {len(cell.polygons)} shapes")


if __name__ == "__main__":
    main()
