import re
from pathlib import Path

from primitives import SD, Drawing, snap, spread

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/whirl_opamp.gds"


def miller_side():
    """Side of the square Miller MIM (um), read from the schematic, which LVS holds it to."""
    text = (ROOT / "cells/whirl_opamp.spice").read_text()
    found = re.search(r"^xmiller\s+first_stage\s+miller\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)",
                      text, re.M)
    if not found or found.group(1) != found.group(2):
        raise SystemExit("whirl_opamp.spice: expected a square xmiller first_stage miller sky130_fd_pr__cap_mim_m3_1")
    return float(found.group(1))


drawing = Drawing("whirl_opamp")
rect, square, hline, vline = drawing.rect, drawing.square, drawing.hline, drawing.vline
mcon, via1, via2, via3, gate_contact = drawing.mcon, drawing.via1, drawing.via2, drawing.via3, drawing.gate_contact
fingers, region_metal, tap_strip = drawing.fingers, drawing.region_metal, drawing.tap_strip

CENTRE = 12.6       # device column
FS_X = CENTRE - 4.66  # first_stage spine, over the left drains of the pair
OUT_X = 0.7         # nulling resistor and the out lane above it
BAR = 0.55          # gate bar centre from the diffusion edge


# Miller capacitor and nulling resistor

PLATE = (0.0, 0.0, 23.9, 22.6)   # met3 bottom plate on miller, sized for the 22 um MIM
CAP_TOP = 22.3
CAP_LEFT = 1.6
STRIP_WIDTH = 0.69
STRIP_LENGTH = 20.0
HEAD = 2.08
RPM_MARGIN = 0.2
ISLAND_Y = 24.0     # via3 of the top plate, 1.34 um clear of the capm (capm.11)


def miller():
    """The MIM under its plate, contacted at its top edge below the first_stage spine."""
    side = miller_side()
    x0 = max(CAP_LEFT, snap(FS_X - side / 2))
    x1 = x0 + side
    y0 = CAP_TOP - side
    rect("MET3", *PLATE)
    rect("CAPM", x0, y0, x1, CAP_TOP)

    # Magic counts met4 over the capm against the plate, so met4 only covers the contacts.
    columns = [x for x in (FS_X - 0.6, FS_X, FS_X + 0.6) if x - 0.1 >= x0 + 0.4 and x + 0.1 <= x1 - 0.4]
    rows = [y for y in (CAP_TOP - 0.5, CAP_TOP - 1.1) if y - 0.1 >= y0 + 0.4]
    for x in columns:
        for y in rows:
            square("VIA3", x, y, 0.2)
    rect("MET4", min(columns) - 0.3, min(rows) - 0.3, max(columns) + 0.3, ISLAND_Y + 0.25)
    via3(FS_X, ISLAND_Y)
    via2(FS_X, ISLAND_Y)


def nulling_resistor():
    """One straight strip, miller head at the bottom on the plate, out head at the top."""
    bottom = RPM_MARGIN
    top = bottom + STRIP_LENGTH + 2 * HEAD
    left, right = OUT_X - STRIP_WIDTH / 2, OUT_X + STRIP_WIDTH / 2
    # rpm.1a asks 1.27 um of RPM across a narrow strip
    rect("RPM", OUT_X - 0.635, bottom - RPM_MARGIN, OUT_X + 0.635, top + RPM_MARGIN)
    rect("PSDM", left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    rect("NPC", left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)
    for y0, y1 in drawing.resistor_strip(OUT_X, bottom, STRIP_WIDTH, STRIP_LENGTH):
        for y in spread(y0 + 0.06, y1 - 0.06, 0.17, 0.36):
            square("MCON", OUT_X, y, 0.17)
        rect("MET1", left, y0, right, y1)
    via1(OUT_X, bottom + 1.0)
    via2(OUT_X, bottom + 1.0)
    via1(OUT_X, top - 1.0)
    return top - 1.0


# Mirror and second-stage drive in one n-well

P_BOTTOM = 25.5
P_WIDTH = 4.0       # four fingers of 4 um make each 16 um device
P_LENGTH = 0.2
N_TAP = P_BOTTOM + P_WIDTH + 0.5
OUT_TRACK = P_BOTTOM + 0.8
MIRROR_TRACK = P_BOTTOM + P_WIDTH - 0.8

# Gates left to right: dummy, drive x 8, mirror AABBBBAA (A the diode), drive x 8, dummy.
# Regions between and around them:
P_REGIONS = (["vdd", "vdd"] + ["out", "vdd"] * 4
             + ["mirror", "vdd", "first_stage", "vdd", "first_stage", "vdd", "mirror", "vdd"]
             + ["out", "vdd"] * 4 + ["vdd"])


def pmos_row():
    """Returns the x of the out regions and the right end of the row."""
    count = len(P_REGIONS)
    x0 = CENTRE - (count * SD + (count - 1) * P_LENGTH) / 2
    centres, gates = fingers("p", x0, P_BOTTOM, P_WIDTH, P_REGIONS, P_LENGTH)
    top = P_BOTTOM + P_WIDTH
    bar = P_BOTTOM - BAR
    gate_x = [snap((a + b) / 2) for a, b in gates]

    # Gate bars under the row: drive, mirror, drive. Contacts skip the end gates of a bar.
    groups = [(1, 8), (9, 16), (17, 24)]
    for first, last in groups:
        rect("POLY", gates[first][0], bar - 0.165, gates[last][1], bar + 0.165)
        for index in range(first, last + 1):
            rect("POLY", gates[index][0], bar, gates[index][1], P_BOTTOM)
        inner = gate_x[first + 1:last]
        for x in inner:
            square("CONT", x, bar, 0.17)
        rect("NPC", inner[0] - 0.185, bar - 0.185, inner[-1] + 0.185, bar + 0.185)
    # li straps: the mirror's reaches both mirror regions, each drive's its inner contacts
    hline("LI", centres[10] - 0.085, centres[16] + 0.085, bar, 0.17)
    for index in (10, 16):
        rect("LI", centres[index] - 0.085, bar, centres[index] + 0.085, P_BOTTOM + 0.3)
    fs_vias = []
    for first, last in (groups[0], groups[2]):
        hline("LI", gate_x[first + 1] - 0.165, gate_x[last - 1] + 0.165, bar, 0.17)
        middle = gate_x[(first + last) // 2]
        mcon(middle, bar)
        via1(middle, bar)
        fs_vias.append(middle)

    # Dummies: gate down to a contact beside the bar, li to the outer vdd region
    for index, outer in ((0, 0), (25, 26)):
        x = gate_x[index]
        rect("POLY", gates[index][0], bar, gates[index][1], P_BOTTOM)
        gate_contact(x, bar)
        rect("LI", min(x, centres[outer]) - 0.085, bar - 0.085, max(x, centres[outer]) + 0.085, bar + 0.085)
        rect("LI", centres[outer] - 0.085, bar - 0.085, centres[outer] + 0.085, P_BOTTOM + 0.3)

    out_x = []
    for x, net in zip(centres, P_REGIONS):
        if net == "vdd":
            rect("LI", x - 0.085, top - 0.3, x + 0.085, N_TAP)
            continue
        low, high = region_metal(x, P_BOTTOM, top)
        if net == "out":
            via1(x, OUT_TRACK)
            out_x.append(x)
        elif net == "mirror":
            via1(x, MIRROR_TRACK)
        else:
            rect("MET1", x - 0.115, bar, x + 0.115, low)
            via1(x, bar)
            fs_vias.append(x)

    # first_stage line under the row, joined to the spine
    hline("MET2", min(fs_vias + [FS_X]) - 0.13, max(fs_vias) + 0.13, bar, 0.3)
    via2(FS_X, bar)

    # mirror segment and its lane up to the pair
    hline("MET2", centres[10] - 0.13, centres[16] + 0.13, MIRROR_TRACK, 0.3)

    left, right = x0, centres[-1] + SD / 2
    tap_strip("n", left, right, N_TAP)
    rect("NWELL", left - 0.3, P_BOTTOM - 0.3, right + 0.3, N_TAP + 0.4)
    return out_x, right


# Input pair and the vbn units

PAIR_BOTTOM = 31.5
PAIR_WIDTH = 1.0    # two fingers of 1 um make each 2 um device
PAIR_LENGTH = 2.0
PITCH = SD + PAIR_LENGTH
# ABBA, A the plus input with its drains outermost, a dummy on first_stage at each end
PAIR_REGIONS = ["first_stage", "first_stage", "tail", "mirror", "tail", "first_stage", "first_stage"]
FS_Y = PAIR_BOTTOM - 0.5     # first_stage met3 joining both A drains
TAIL_Y = PAIR_BOTTOM + PAIR_WIDTH + 1.1

SINK_BOTTOM = 34.2
SINK_WIDTH = 2.0
# dummy on tail, tail, sink 1, sink 2, dummy on vss
SINK_REGIONS = ["tail", "tail", "vss", "out", "vss", "vss"]
OUT_Y = SINK_BOTTOM + 1.0
VSS_TAP = SINK_BOTTOM + SINK_WIDTH + 1.3


def pair_row():
    """Returns the feet (x, y) of the inp and inn lanes and the x of the left tail region."""
    x0 = CENTRE - 3 * PITCH - SD / 2
    centres, gates = fingers("n", x0, PAIR_BOTTOM, PAIR_WIDTH, PAIR_REGIONS, PAIR_LENGTH)
    top = PAIR_BOTTOM + PAIR_WIDTH
    gate_x = [snap((a + b) / 2) for a, b in gates]
    low_bar, high_bar = PAIR_BOTTOM - BAR, top + BAR

    # A gates joined below, B gates above
    for index in (1, 4):
        rect("POLY", gates[index][0], low_bar, gates[index][1], PAIR_BOTTOM)
    rect("POLY", gates[1][0], low_bar - 0.165, gates[4][1], low_bar + 0.165)
    for index in (2, 3):
        rect("POLY", gates[index][0], top, gates[index][1], high_bar)
    rect("POLY", gates[2][0], high_bar - 0.165, gates[3][1], high_bar + 0.165)
    gate_contact(gate_x[1], low_bar)
    gate_contact(gate_x[4], low_bar)
    hline("LI", gate_x[1], gate_x[4], low_bar, 0.17)
    mcon(gate_x[1], low_bar)
    via1(gate_x[1], low_bar)
    gate_contact(CENTRE, high_bar)
    mcon(CENTRE, high_bar)
    via1(CENTRE, high_bar)

    # Dummies on first_stage: gate down to a contact, li to both its regions
    for index, (outer, inner) in ((0, (0, 1)), (5, (6, 5))):
        x = gate_x[index]
        rect("POLY", gates[index][0], low_bar, gates[index][1], PAIR_BOTTOM)
        gate_contact(x, low_bar)
        hline("LI", min(centres[outer], centres[inner]) - 0.085, max(centres[outer], centres[inner]) + 0.085,
              low_bar, 0.17)
        for region in (outer, inner):
            rect("LI", centres[region] - 0.085, low_bar, centres[region] + 0.085, PAIR_BOTTOM + 0.3)

    for index, net in enumerate(PAIR_REGIONS):
        x = centres[index]
        if index in (0, 6):
            continue
        low, high = region_metal(x, PAIR_BOTTOM, top)
        if net == "first_stage":
            rect("MET1", x - 0.115, FS_Y, x + 0.115, high)
            via1(x, FS_Y)
            via2(x, FS_Y)
        elif net == "mirror":
            via1(x, (low + high) / 2)
            vline("MET2", x, MIRROR_TRACK, (low + high) / 2, 0.3)
        else:
            rect("MET1", x - 0.115, low, x + 0.115, TAIL_Y + 0.115)
    hline("MET1", centres[2] - 0.115, centres[4] + 0.115, TAIL_Y, 0.23)
    hline("MET3", centres[1] - 0.25, centres[5] + 0.25, FS_Y, 0.4)
    return gate_x[1], low_bar, CENTRE, high_bar, centres[2]


def sink_row(tail_x):
    """The tail's drain over the pair's left tail region. Returns the foot (x, y) of the vbn lane
    and the x of the out region."""
    x0 = tail_x - PITCH - SD / 2
    centres, gates = fingers("n", x0, SINK_BOTTOM, SINK_WIDTH, SINK_REGIONS, PAIR_LENGTH)
    top = SINK_BOTTOM + SINK_WIDTH
    gate_x = [snap((a + b) / 2) for a, b in gates]
    bar = top + BAR

    # vbn bar over the tail and the sinks, one contact a gate, joined on met1
    for index in (1, 2, 3):
        rect("POLY", gates[index][0], top, gates[index][1], bar)
        gate_contact(gate_x[index], bar)
        mcon(gate_x[index], bar)
    rect("POLY", gates[1][0], bar - 0.165, gates[3][1], bar + 0.165)
    lane = centres[4]
    hline("MET1", gate_x[1] - 0.145, lane + 0.13, bar, 0.23)
    via1(lane, bar)

    # Dummies: the left one wholly on tail, the right one on vss
    for index in (0, 4):
        rect("POLY", gates[index][0], top, gates[index][1], bar)
        gate_contact(gate_x[index], bar)
    hline("LI", centres[0] - 0.085, centres[1] + 0.085, bar, 0.17)
    rect("LI", gate_x[4] - 0.085, bar, gate_x[4] + 0.085, VSS_TAP)

    for x, net in zip(centres, SINK_REGIONS):
        if net == "vss":
            rect("LI", x - 0.085, top - 0.3, x + 0.085, VSS_TAP)
        elif net == "tail":
            rect("LI", x - 0.085, top - 0.3, x + 0.085, bar)
        else:
            region_metal(x, SINK_BOTTOM, top)
            via1(x, OUT_Y)
            via2(x, OUT_Y)
            out_x = x
    # the tail's drain met1 comes up from the pair
    low, high = region_metal(centres[1], SINK_BOTTOM, top)
    rect("MET1", tail_x - 0.115, TAIL_Y, tail_x + 0.115, low)
    return lane, bar, out_x


def main():
    miller()
    out_low = nulling_resistor()
    out_x, p_right = pmos_row()
    inp_x, inp_y, inn_x, inn_y, tail_x = pair_row()
    vbn_x, vbn_y, sink_out_x = sink_row(tail_x)

    top = VSS_TAP + 0.95
    pin_bottom = top - 1.2
    right = PLATE[2]

    # first_stage spine from the MIM's contact up to the pair
    vline("MET3", FS_X, ISLAND_Y - 0.25, FS_Y + 0.2, 0.4)

    # out: lane over the resistor, the drive track and the sink's met3
    hline("MET2", OUT_X - 0.25, max(out_x) + 0.13, OUT_TRACK, 0.3)
    rect("MET2", OUT_X - 0.25, out_low - 0.165, OUT_X + 0.25, pin_bottom)
    hline("MET3", OUT_X - 0.25, sink_out_x + 0.25, OUT_Y, 0.4)
    via2(OUT_X, OUT_Y)

    # vdd: the n-tap rail out to the right edge
    hline("MET1", p_right, right, N_TAP, 0.33)
    for x in (right - 1.2, right - 0.75, right - 0.3):
        via1(x, N_TAP)
    rect("MET2", right - 1.5, N_TAP - 0.165, right, pin_bottom)

    # vss: p-tap rail over the n rows
    vss_x0, vss_x1 = CENTRE + 6.25, CENTRE + 7.75
    tap_strip("p", CENTRE - 7.2, vss_x1 + 0.05, VSS_TAP)
    for x in (vss_x0 + 0.3, vss_x0 + 0.75, vss_x1 - 0.3):
        via1(x, VSS_TAP)

    # Lanes of the inputs and vbn
    vline("MET2", inp_x, inp_y, pin_bottom, 0.5)
    vline("MET2", inn_x, inn_y, pin_bottom, 0.5)
    vline("MET2", vbn_x, vbn_y, pin_bottom, 0.5)

    # Pins on the top edge
    drawing.pin("MET2", "out", OUT_X - 0.25, pin_bottom, OUT_X + 0.25, top)
    drawing.pin("MET2", "inp", inp_x - 0.25, pin_bottom, inp_x + 0.25, top)
    drawing.pin("MET2", "inn", inn_x - 0.25, pin_bottom, inn_x + 0.25, top)
    drawing.pin("MET2", "vbn", vbn_x - 0.25, pin_bottom, vbn_x + 0.25, top)
    drawing.pin("MET2", "vss", vss_x0, VSS_TAP - 0.3, vss_x1, top)
    drawing.pin("MET2", "vdd", right - 1.5, pin_bottom, right, top)

    drawing.write(OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {len(drawing.cell.polygons)} shapes")


if __name__ == "__main__":
    main()
