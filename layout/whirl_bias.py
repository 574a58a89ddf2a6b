from pathlib import Path

from primitives import SD, Drawing, instance, snap, spread

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/whirl_bias.gds"
SCHEMATIC = (ROOT / "cells/whirl_bias.spice").read_text()


def device(name):
    return instance(SCHEMATIC, name)


def check_sizes():
    """The drawing assumes these sizes. Returns the length of the resistor strips."""
    for name in ("xsource1", "xsource2", "xdiode_p"):
        values = device(name)
        if (values["w"], values["l"], values.get("nf")) != (2 * FINGER, P_LENGTH, 2):
            raise SystemExit(f"whirl_bias.spice: {name} should be w={2 * FINGER} l={P_LENGTH} nf=2 as drawn")
    for name in ("xreference", "xdegenerated1", "xdegenerated2", "xsense"):
        values = device(name)
        if (values["w"], values["l"]) != (2, 2):
            raise SystemExit(f"whirl_bias.spice: {name} should be w=2 l=2 as drawn")
    sizes = {(device(f"xresistor{index}")["w"], device(f"xresistor{index}")["l"]) for index in range(1, 5)}
    if len(sizes) != 1 or min(sizes)[0] != STRIP_WIDTH:
        raise SystemExit(f"whirl_bias.spice: expected four equal res_high_po strips of w={STRIP_WIDTH}")
    return min(sizes)[1]


FINGER = 8.0        # two fingers a PMOS unit
P_LENGTH = 4.0
STRIP_WIDTH = 0.69
STRIP_PITCH = 1.09
RPM_MARGIN = 0.2
LENGTH = check_sizes()

drawing = Drawing("whirl_bias")
rect, square, label, hline, vline = drawing.rect, drawing.square, drawing.label, drawing.hline, drawing.vline
mcon, via1, gate_contact, pin = drawing.mcon, drawing.via1, drawing.gate_contact, drawing.pin
fingers, region_metal, tap_strip, tap_line = drawing.fingers, drawing.region_metal, drawing.tap_strip, drawing.tap_line

TOP = 41.45
PIN_HEIGHT = 1.5
PIN_VIA = 40.1

# PMOS stack: one diffusion, gates across it, bottom to top
STACK_X = (1.1, 1.1 + FINGER)
STACK_Y = 5.6
REGIONS = ["vdd", "vdd", "vbn", "vdd", "gate_p", "vdd", "vbn", "vdd", "vdd"]
GATES = ["dummy", "source1", "source2", "diode_p", "diode_p", "source2", "source1", "dummy"]
VDD_X = 0.5         # n-tap column
SPINE = (9.35, 9.75)
CONTACT_X = 9.55    # gate contacts on the spine's side
VBN_X = 8.35
GATE_P_X = 9.55
PULLUP_X = (10.09, 10.64)
PULLUP_LENGTH = 20.0
PULLUP_TAB = 24.765

# NMOS row
ROW_Y = 1.2
ROW = [  # left end, nets of the two regions
    (0.6, ["vss", "vss"]),
    (3.81, ["degenerated", "gate_p"]),
    (7.02, ["vss", "vbn"]),
    (10.23, ["gate_p", "degenerated"]),
    (13.44, ["vss", "vss"]),
]
RAIL_Y = 0.29
GATE_BAR = 3.75
GATE_P_TRACK = 4.1
DEGENERATED_TRACK = 4.75

# Resistor: four strips between two dummies, both ends at the bottom
RES_X = 11.9
RES_Y = 4.6
TOP_JOINS = [(1, 2), (3, 4)]
BOTTOM_JOINS = [(2, 3), (4, 5)]

# Start-up devices above the resistor
SK_TAP = 27.6
SK_Y = 28.4
KICK_Y = 31.6
VBN_TRACK = 30.95
GATE_P_UPPER = 28.9


def region_y(index):
    return snap(STACK_Y + index * (SD + P_LENGTH) + SD / 2)


def gate_span(index):
    bottom = STACK_Y + index * (SD + P_LENGTH) + SD
    return snap(bottom), snap(bottom + P_LENGTH)


def pmos_stack():
    x0, x1 = STACK_X
    top = snap(STACK_Y + len(REGIONS) * SD + len(GATES) * P_LENGTH)
    rect("DIFF", x0, STACK_Y, x1, top)
    rect("PSDM", x0 - 0.125, STACK_Y - 0.125, x1 + 0.125, top + 0.125)
    cuts = spread(x0 + 0.06, x1 - 0.06, 0.17, 0.34)
    for index, net in enumerate(REGIONS):
        y = region_y(index)
        for x in cuts:
            square("CONT", x, y, 0.17)
        left = VDD_X - 0.085 if net == "vdd" else cuts[0] - 0.165
        right = cuts[-1] + 0.165
        if index in (0, len(REGIONS) - 1) or net == "gate_p":
            right = CONTACT_X + 0.165
        if index == 0:
            right = sum(PULLUP_X) / 2 + 0.085
        hline("LI", left, right, y, 0.17)
        if net == "vbn":
            mcon(VBN_X, y)

    for index, kind in enumerate(GATES):
        y0, y1 = gate_span(index)
        rect("POLY", x0 - 0.13, y0, SPINE[1], y1)
    first, last = gate_span(1)[0], gate_span(len(GATES) - 2)[1]
    rect("POLY", SPINE[0], first, SPINE[1], last)

    # dummy gates to the vdd region outside them
    for gate, region in ((0, 0), (len(GATES) - 1, len(REGIONS) - 1)):
        middle = snap(sum(gate_span(gate)) / 2)
        gate_contact(CONTACT_X, middle)
        vline("LI", CONTACT_X, min(middle, region_y(region)), max(middle, region_y(region)), 0.17)

    # the diode's drain to the spine
    middle = region_y(REGIONS.index("gate_p"))
    gate_contact(CONTACT_X, middle)
    mcon(CONTACT_X, middle)

    tap_line("n", VDD_X, STACK_Y, top)
    return top


def pullup():
    """Weak pull-up beside the stack, its source level with the stack's bottom region."""
    x0, x1 = PULLUP_X
    middle = snap((x0 + x1) / 2)
    top = STACK_Y + 2 * SD + PULLUP_LENGTH
    rect("DIFF", x0, STACK_Y, x1, top)
    rect("PSDM", x0 - 0.125, STACK_Y - 0.125, x1 + 0.125, top + 0.125)
    rect("POLY", x0 - 0.13, STACK_Y + SD, x1 + 0.13, top - SD)
    for y in (STACK_Y + SD / 2, top - SD / 2):
        square("CONT", middle, y, 0.17)
        hline("LI", middle - 0.2, middle + 0.2, y, 0.17)

    # gate tab out to the right
    rect("POLY", x1 + 0.13, PULLUP_TAB - 0.165, 11.365, PULLUP_TAB + 0.165)
    gate_contact(11.2, PULLUP_TAB)
    mcon(11.2, PULLUP_TAB)
    vline("MET1", 11.2, PULLUP_TAB, VBN_TRACK, 0.23)
    via1(11.2, VBN_TRACK)

    # drain on kick
    drain = snap(top - SD / 2)
    mcon(middle, drain)
    vline("MET1", middle, drain, KICK_Y + 0.115, 0.23)
    return middle


def nmos_row():
    centres_of = []
    for x0, nets in ROW:
        centres, gates = fingers("n", x0, ROW_Y, 2.0, nets, length=2.0)
        centres_of.append((centres, gates[0]))
        for centre, net in zip(centres, nets):
            if net == "vss":
                rect("LI", centre - 0.085, RAIL_Y, centre + 0.085, ROW_Y + 0.3)
            elif net in ("gate_p", "degenerated"):
                low, high = region_metal(centre, ROW_Y, ROW_Y + 2.0)
                track = GATE_P_TRACK if net == "gate_p" else DEGENERATED_TRACK
                rect("MET1", centre - 0.115, high - 0.1, centre + 0.115, track)
                via1(centre, track)

    # one implant over the row, the islands are closer than its spacing
    rect("NSDM", ROW[0][0] - 0.125, ROW_Y - 0.125, ROW[-1][0] + 2 * SD + 2.0 + 0.125, ROW_Y + 2.125)

    # dummies: gate down to a contact beside the rail
    for centres, (g0, g1) in (centres_of[0], centres_of[-1]):
        middle = snap((g0 + g1) / 2)
        rect("POLY", g0, 0.735, g1, ROW_Y)
        gate_contact(middle, 0.9)
        hline("LI", centres[0], middle, 0.9, 0.17)

    # matched gates: one bar on vbn, contacted over the reference
    first, last = centres_of[1][1][0], centres_of[3][1][1]
    for centres, (g0, g1) in centres_of[1:4]:
        rect("POLY", g0, ROW_Y + 2.0, g1, GATE_BAR + 0.165)
    rect("POLY", first, GATE_BAR - 0.165, last, GATE_BAR + 0.165)
    gate_contact(VBN_X, GATE_BAR)
    mcon(VBN_X, GATE_BAR)
    drain = centres_of[2][0][1]
    rect("LI", drain - 0.085, ROW_Y + 1.8, drain + 0.085, GATE_BAR + 0.085)
    hline("LI", VBN_X, drain + 0.085, GATE_BAR, 0.17)

    # the two tracks
    gate_p = [centres_of[1][0][1], centres_of[3][0][0], GATE_P_X]
    hline("MET2", min(gate_p) - 0.13, max(gate_p) + 0.13, GATE_P_TRACK, 0.3)
    via1(GATE_P_X, GATE_P_TRACK)
    return centres_of[1][0][0]


def strip_x(index):
    return snap(RES_X + STRIP_WIDTH / 2 + index * STRIP_PITCH)


def head_metal(x0, x1, y0, y1):
    drawing.head_metal(x0, x1, y0, y1, STRIP_WIDTH)


def resistor():
    """Returns the x of the right dummy and the y spans of the heads."""
    heads = [drawing.resistor_strip(strip_x(index), RES_Y, STRIP_WIDTH, LENGTH) for index in range(6)]
    (bottom0, bottom1), (top0, top1) = heads[0]
    right = strip_x(5) + STRIP_WIDTH / 2
    rect("RPM", RES_X - RPM_MARGIN, RES_Y - RPM_MARGIN, right + RPM_MARGIN, top1 + RPM_MARGIN)
    rect("PSDM", RES_X - 0.11, RES_Y - 0.11, right + 0.11, top1 + 0.11)
    rect("NPC", RES_X - 0.095, RES_Y - 0.095, right + 0.095, top1 + 0.095)
    for index in range(6):
        head_metal(strip_x(index), strip_x(index), bottom0, bottom1)
        head_metal(strip_x(index), strip_x(index), top0, top1)
    for left, right_index in TOP_JOINS:
        head_metal(strip_x(left), strip_x(right_index), top0, top1)
    for left, right_index in BOTTOM_JOINS:
        head_metal(strip_x(left), strip_x(right_index), bottom0, bottom1)

    # dummies shorted along their length and up to the start-up devices' tap
    for index in (0, 5):
        vline("MET1", strip_x(index), bottom0, SK_TAP, 0.29)

    # the degenerated track up to the first strip's bottom head
    x = strip_x(1)
    via1(x, bottom0 + 0.8)
    return strip_x(5), bottom0 + 0.8


def startup():
    """Sense and kick devices over their own p-tap, above the resistor."""
    tap_strip("p", RES_X, 17.9, SK_TAP)
    (drain, source), gates = fingers("n", 12.2, SK_Y, 2.0, ["kick", "vss"], length=2.0)
    sense_gate = snap(sum(gates[0]) / 2)
    (kick_source, kick_drain), kick_gates = fingers("n", 15.4, SK_Y, 1.0, ["vss", "gate_p"], length=1.0)
    kick_gate = snap(sum(kick_gates[0]) / 2)
    rect("NSDM", 12.2 - 0.125, SK_Y - 0.125, kick_drain + SD / 2 + 0.125, SK_Y + 2.125)
    for x in (source, kick_source):
        rect("LI", x - 0.085, SK_TAP, x + 0.085, SK_Y + 0.3)

    # sense gate on vbn
    rect("POLY", sense_gate - 0.165, SK_Y + 2.0, sense_gate + 0.165, VBN_TRACK)
    gate_contact(sense_gate, VBN_TRACK)
    mcon(sense_gate, VBN_TRACK)
    via1(sense_gate, VBN_TRACK)

    # kick: the sense drain, the kick gate and the pull-up's drain
    low, high = region_metal(drain, SK_Y, SK_Y + 2.0)
    rect("MET1", drain - 0.115, high - 0.1, drain + 0.115, KICK_Y + 0.115)
    contact = SK_Y + 1.55
    rect("POLY", kick_gate - 0.165, SK_Y + 1.0, kick_gate + 0.165, contact)
    gate_contact(kick_gate, contact)
    mcon(kick_gate, contact)
    vline("MET1", kick_gate, contact, KICK_Y + 0.115, 0.23)

    # kick drain on gate_p
    region_metal(kick_drain, SK_Y, SK_Y + 1.0)
    via1(kick_drain, GATE_P_UPPER)
    return sense_gate, kick_gate, kick_drain


def main():
    stack_top = pmos_stack()
    pullup_x = pullup()
    rect("NWELL", 0, STACK_Y - 0.2, 10.95, stack_top + 0.2)
    left_degenerated = nmos_row()
    tap_strip("p", 0.3, 18.1, RAIL_Y)
    vss_x, head_via = resistor()
    sense_gate, kick_gate, kick_drain = startup()

    # degenerated: both sources to the first strip
    first_strip = strip_x(1)
    hline("MET2", left_degenerated - 0.13, first_strip + 0.15, DEGENERATED_TRACK, 0.3)
    vline("MET2", first_strip, DEGENERATED_TRACK, head_via, 0.3)

    # vbn: the stack's drains, the matched gates, the pull-up and the sense gate
    vline("MET1", VBN_X, GATE_BAR, PIN_VIA, 0.26)
    via1(VBN_X, VBN_TRACK)
    hline("MET2", VBN_X - 0.13, sense_gate + 0.13, VBN_TRACK, 0.3)

    # gate_p: the spine down to the degenerated pair and up to the kick device
    vline("MET1", GATE_P_X, GATE_P_TRACK, GATE_P_UPPER, 0.23)
    via1(GATE_P_X, GATE_P_UPPER)
    hline("MET2", GATE_P_X - 0.13, kick_drain + 0.13, GATE_P_UPPER, 0.3)

    # kick
    hline("MET1", pullup_x - 0.115, kick_gate + 0.115, KICK_Y, 0.23)

    # vss: the right dummy's column on met2, from the pin to both p-tap rails
    vline("MET2", vss_x, RAIL_Y, TOP - 1.0, 0.5)
    via1(vss_x, RAIL_Y)
    via1(vss_x, SK_TAP)

    # Pins along the top edge
    via1(VDD_X, PIN_VIA)
    via1(VBN_X, PIN_VIA)
    pin("MET2", "vdd", 0.0, TOP - PIN_HEIGHT, 1.5, TOP)
    pin("MET2", "vbn", VBN_X - 0.25, TOP - PIN_HEIGHT, VBN_X + 0.25, TOP)
    pin("MET2", "vss", 16.9, TOP - PIN_HEIGHT, 18.4, TOP)

    drawing.write(OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {len(drawing.cell.polygons)} shapes")


if __name__ == "__main__":
    main()
