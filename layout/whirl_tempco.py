import re
from pathlib import Path

from primitives import Drawing, snap

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/whirl_tempco.gds"


def strip_length():
    """Body length of the ten divider strips (um), read from the schematic."""
    text = (ROOT / "cells/whirl_tempco.spice").read_text()
    found = re.findall(r"^x(top\d|bottom)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=([\d.]+)\s+l=([\d.]+)",
                       text, re.M)
    sizes = {(float(width), float(length)) for name, width, length in found}
    if len(found) != 10 or len(sizes) != 1 or sizes.pop()[0] != STRIP_WIDTH:
        raise SystemExit(f"whirl_tempco.spice: expected ten equal res_high_po strips of w={STRIP_WIDTH}, found {found}")
    return float(found[0][2])


STRIP_WIDTH = 0.35
PITCH = 0.65
RPM_MARGIN = 0.2
LENGTH = strip_length()

drawing = Drawing("whirl_tempco")
rect, square, label, hline, vline = drawing.rect, drawing.square, drawing.label, drawing.hline, drawing.vline
mcon, via1, gate_contact, pin = drawing.mcon, drawing.via1, drawing.gate_contact, drawing.pin
fingers, region_metal, tap_strip, tap_line = drawing.fingers, drawing.region_metal, drawing.tap_strip, drawing.tap_line

# Twelve columns, dummies at the ends and xbottom in the middle. xtop runs from column 10
# to 6, crosses over the array to column 1 and runs on to column 4, next to xbottom.
DUMMIES = {0: "vss", 11: "vdd"}
TOP_JOINS = [(9, 10), (7, 8), (2, 3), (4, 5)]
BOTTOM_JOINS = [(8, 9), (6, 7), (1, 2), (3, 4), (10, 11)]
JUMP = (1, 6)
JUMP_Y = 45.3
BOTTOM_STRIP = 5
VCOMP_JOIN = (4, 5)

# Device column right of the array: the sink over a p-tap, the diode above it in its well,
# and the start-up hold above the diode
TOP = 47.4
PIN_HEIGHT = 1.5
PIN_VIA = 46.2
TAP_Y = 0.5
NMOS = (8.45, 1.3)
PMOS = (8.4, 5.3)
NTAP_X = 10.54
VTAIL_X = 11.35
DIODE_Y = 1.6       # met2 from xbottom's lower head to the sink's drain
VSS_Y = 0.5         # met2 from the vss dummy to the sink's tap
VDD_Y = 13.7        # met1 from the vdd dummy to the diode's source and the n-tap

# Start-up hold above the diode in the same well, its drain on met2 to xtop9's head
HOLD = (8.4, 15.0)
HOLD_VIA_Y = 16.0
REP_X = 10.4
VCOMP_Y = 44.0      # met2 under the heads, clear of xtop's jump
VCOMP_VIA_Y = 44.7


def column_x(column):
    return snap(RPM_MARGIN + STRIP_WIDTH / 2 + column * PITCH)


def head_metal(x0, x1, y0, y1):
    drawing.head_metal(x0, x1, y0, y1, STRIP_WIDTH)


def divider():
    """Strips, their joins and the dummies. Returns the y spans of the heads."""
    heads = {}
    for column in range(12):
        heads[column] = drawing.resistor_strip(column_x(column), RPM_MARGIN, STRIP_WIDTH, LENGTH)
    (bottom0, bottom1), (top0, top1) = heads[0]
    right = column_x(11) + STRIP_WIDTH / 2
    rect("RPM", 0, 0, right + RPM_MARGIN, top1 + RPM_MARGIN)
    rect("PSDM", RPM_MARGIN - 0.11, RPM_MARGIN - 0.11, right + 0.11, top1 + 0.11)
    rect("NPC", RPM_MARGIN - 0.095, RPM_MARGIN - 0.095, right + 0.095, top1 + 0.095)

    for column in range(12):
        head_metal(column_x(column), column_x(column), bottom0, bottom1)
        head_metal(column_x(column), column_x(column), top0, top1)
    for left, right_column in TOP_JOINS:
        head_metal(column_x(left), column_x(right_column), top0, top1)
    for left, right_column in BOTTOM_JOINS:
        head_metal(column_x(left), column_x(right_column), bottom0, bottom1)

    # each dummy shorted along its length
    for column in DUMMIES:
        vline("MET1", column_x(column), bottom0, top1, 0.29)

    # xtop's jump over the array on met2
    for column in JUMP:
        via1(column_x(column), JUMP_Y)
    hline("MET2", column_x(JUMP[0]) - 0.13, column_x(JUMP[1]) + 0.13, JUMP_Y, 0.3)
    return (bottom0, bottom1), (top0, top1)


def main():
    divider()

    # Sink: diode on the left, vss on the right, vtail gate contact above
    tap_strip("p", 8.5, 11.3, TAP_Y)
    x0, y0 = NMOS
    (drain, source), gates = fingers("n", x0, y0, 2.0, ["diode", "vss"], length=2.0)
    gate_x = snap(sum(gates[0]) / 2)
    rect("LI", source - 0.085, TAP_Y, source + 0.085, y0 + 0.3)
    contact_y = y0 + 2.55
    rect("POLY", gate_x - 0.165, y0 + 2.0, gate_x + 0.165, contact_y)
    gate_contact(gate_x, contact_y)
    mcon(gate_x, contact_y)
    hline("MET1", gate_x - 0.145, VTAIL_X + 0.13, contact_y, 0.23)
    via1(VTAIL_X, contact_y)
    vline("MET2", VTAIL_X, contact_y, TOP - 1.0, 0.3)

    # Diode: one finger of 8 um, its gate contact below, joined to the drain on li
    x0, y0 = PMOS
    (source_p, drain_p), gates = fingers("p", x0, y0, 8.0, ["vdd", "diode"], length=1.0)
    gate_p = snap(sum(gates[0]) / 2)
    bar = y0 - 0.55
    rect("POLY", gates[0][0], bar - 0.165, gates[0][1], y0)
    gate_contact(gate_p, bar)
    mcon(gate_p, bar)
    hline("LI", gate_p, drain_p + 0.085, bar, 0.17)
    rect("LI", drain_p - 0.085, bar, drain_p + 0.085, y0 + 0.3)
    tap_line("n", NTAP_X, y0, y0 + 8.0)
    rect("NWELL", x0 - 0.18, y0 - 0.2, NTAP_X + 0.31, y0 + 8.2)

    # diode line: xbottom's lower head on met2, the sink's drain and the gate contact on met1
    low, high = region_metal(drain, NMOS[1], NMOS[1] + 2.0)
    rect("MET1", drain - 0.115, DIODE_Y - 0.165, drain + 0.115, bar + 0.115)
    hline("MET1", drain - 0.115, gate_p + 0.145, bar, 0.23)
    via1(column_x(BOTTOM_STRIP), DIODE_Y)
    via1(drain, DIODE_Y)
    hline("MET2", column_x(BOTTOM_STRIP) - 0.13, drain + 0.13, DIODE_Y, 0.3)

    # vdd: the dummy on vdd, the diode's source and the n-tap
    low, high = region_metal(source_p, y0, y0 + 8.0)
    rect("MET1", source_p - 0.115, high - 0.1, source_p + 0.115, VDD_Y + 0.115)
    rect("MET1", NTAP_X - 0.115, y0 + 7.5, NTAP_X + 0.115, VDD_Y + 0.115)
    hline("MET1", column_x(11) - 0.145, NTAP_X + 0.115, VDD_Y, 0.23)

    # vss: the dummy on vss to the sink's tap
    via1(column_x(0), VSS_Y)
    via1(8.8, TAP_Y)
    hline("MET2", column_x(0) - 0.13, 8.93, VSS_Y, 0.3)

    # Hold: one finger of 2 um, its gate contact above, source and tap on the vdd line
    x0, y0 = HOLD
    (source_h, drain_h), gates = fingers("p", x0, y0, 2.0, ["vdd", "vcomp"], length=1.0)
    gate_h = snap(sum(gates[0]) / 2)
    contact_y = y0 + 2.55
    rect("POLY", gates[0][0], y0 + 2.0, gates[0][1], contact_y)
    gate_contact(gate_h, contact_y)
    mcon(gate_h, contact_y)
    hline("MET1", gate_h - 0.145, REP_X + 0.13, contact_y, 0.23)
    via1(REP_X, contact_y)
    vline("MET2", REP_X, contact_y, TOP, 0.3)
    tap_line("n", NTAP_X, y0, y0 + 2.0)
    rect("NWELL", x0 - 0.18, PMOS[1] + 8.0, NTAP_X + 0.31, y0 + 2.2)
    low, high = region_metal(source_h, y0, y0 + 2.0)
    rect("MET1", source_h - 0.115, VDD_Y - 0.115, source_h + 0.115, low + 0.1)
    rect("MET1", NTAP_X - 0.115, VDD_Y - 0.115, NTAP_X + 0.115, y0 + 0.5)

    # vcomp: the hold's drain up on met2 and left to xtop9's head
    region_metal(drain_h, y0, y0 + 2.0)
    vcomp_x = snap((column_x(VCOMP_JOIN[0]) + column_x(VCOMP_JOIN[1])) / 2)
    via1(drain_h, HOLD_VIA_Y)
    vline("MET2", drain_h, HOLD_VIA_Y, VCOMP_Y + 0.15, 0.3)
    hline("MET2", vcomp_x - 0.15, drain_h + 0.15, VCOMP_Y, 0.3)
    vline("MET2", vcomp_x, VCOMP_Y - 0.15, VCOMP_VIA_Y, 0.3)
    via1(vcomp_x, VCOMP_VIA_Y)

    # Pins along the top edge
    via1(vcomp_x, PIN_VIA)
    via1(column_x(0), PIN_VIA)
    via1(column_x(11), PIN_VIA)
    pin("MET2", "vss", 0.0, TOP - PIN_HEIGHT, 1.5, TOP)
    pin("MET2", "vcomp", vcomp_x - 0.25, TOP - PIN_HEIGHT, vcomp_x + 0.25, TOP)
    pin("MET2", "vdd", column_x(11) - 0.75, TOP - PIN_HEIGHT, column_x(11) + 0.75, TOP)
    pin("MET2", "vtail", VTAIL_X - 0.25, TOP - PIN_HEIGHT, VTAIL_X + 0.25, TOP)
    pin("MET2", "rep", REP_X - 0.25, TOP - PIN_HEIGHT, REP_X + 0.25, TOP)

    drawing.write(OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {len(drawing.cell.polygons)} shapes")


if __name__ == "__main__":
    main()
