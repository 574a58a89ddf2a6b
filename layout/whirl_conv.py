from pathlib import Path

from primitives import ENDCAP, SD, Drawing, instance, snap, spread

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/whirl_conv.gds"
SCHEMATIC = (ROOT / "cells/whirl_conv.spice").read_text()


def device(name):
    return instance(SCHEMATIC, name)


def follower_size():
    """Width and length of the followers (um). LVS holds the drawing to the schematic."""
    sizes = {(device(name)["w"], device(name)["l"]) for name in ("xfollow_p", "xfollow_n")}
    if len(sizes) != 1:
        raise SystemExit(f"whirl_conv.spice: the followers differ, {sizes}")
    width, length = sizes.pop()
    if snap(width) != width or snap(length) != length:
        raise SystemExit(f"whirl_conv.spice: follower w={width} l={length} off the grid")
    return width, length


def strip_length(prefix, count):
    """Length of the equal strips of one resistor (um)."""
    lengths = {device(f"{prefix}{index}")["l"] for index in range(1, count + 1)}
    if len(lengths) != 1:
        raise SystemExit(f"whirl_conv.spice: strips of {prefix} differ, {lengths}")
    return lengths.pop()


FOLLOW_WIDTH, FOLLOW_LENGTH = follower_size()

drawing = Drawing("whirl_conv")
rect, square, hline, vline = drawing.rect, drawing.square, drawing.hline, drawing.vline
mcon, via1, via2, via3 = drawing.mcon, drawing.via1, drawing.via2, drawing.via3
gate_contact, region_metal, tap_strip = drawing.gate_contact, drawing.region_metal, drawing.tap_strip

# Floorplan: the two MIMs side by side over one array of resistor strips at the bottom,
# the transistor rows above them and the pins on the top edge. The mirror axis is X.
CAP_SIDE = 12.0
PLATE_MARGIN = 0.3
CAP_GAP = 1.64      # capm to capm, so each bottom plate stays 1.34 um from the other capm
WIDTH = snap(2 * (CAP_SIDE + 2 * PLATE_MARGIN) + CAP_GAP - 2 * PLATE_MARGIN)
X = snap(WIDTH / 2)


def row(kind, x0, y0, width, nets, lengths):
    """One diffusion with contacted regions for nets and a gate of its own length between
    each two. Returns the x of each region's centre and each gate's (x0, x1)."""
    x1 = x0 + len(nets) * SD + sum(lengths)
    rect("DIFF", x0, y0, x1, y0 + width)
    rect("PSDM" if kind == "p" else "NSDM", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    cuts = spread(y0 + 0.06, y0 + width - 0.06, 0.17, 0.34)
    centres, gates = [], []
    x = x0
    for index, net in enumerate(nets):
        centre = snap(x + SD / 2)
        centres.append(centre)
        for y in cuts:
            square("CONT", centre, y, 0.17)
        rect("LI", centre - 0.085, cuts[0] - 0.165, centre + 0.085, cuts[-1] + 0.165)
        x += SD
        if index < len(nets) - 1:
            gates.append((snap(x), snap(x + lengths[index])))
            rect("POLY", x, y0 - ENDCAP, x + lengths[index], y0 + width + ENDCAP)
            x += lengths[index]
    return centres, gates


# Resistor array

STRIP_WIDTH = 0.35
STRIP_PITCH = 0.6
HEAD = 2.08         # poly beyond the body: one 2.0 um licon slot and its 0.08 um surround
RPM_MARGIN = 0.2

# Each group's strips in series from its first column's top head. Every group has an even
# count, so both ends of each resistor are on the top heads.
GROUPS = [
    # first column, strips, schematic prefix, net at the first column, net at the last
    (1, 10, "xreturn_p", "gate_p", "gate_bias"),
    (11, 14, "xbias_top", "vdd", "gate_bias"),
    (25, 6, "xbias_foot", "vss", "bias_foot"),
    (31, 10, "xreturn_n", "gate_bias", "gate_n"),
]
COLUMNS = 42        # a dummy strip on vss at each end
STRIP = {prefix: strip_length(prefix, count) for first, count, prefix, start, end in GROUPS}
STRIP_TOP = snap(RPM_MARGIN + max(STRIP.values()) + 2 * HEAD)
CHANNEL = snap(STRIP_TOP + 0.55)    # met1 line of gate_bias over the top heads


def column_x(column):
    return snap(X + (column - (COLUMNS - 1) / 2) * STRIP_PITCH)


def strip(x, length):
    """One strip hanging from STRIP_TOP. Returns the y spans of its bottom and top heads."""
    return drawing.resistor_strip(x, snap(STRIP_TOP - length - 2 * HEAD), STRIP_WIDTH, length)


def resistor_array():
    """Strips, their series joins on li and the metal of each end. Returns {net: [(x, y)]}
    of the via1 on each end's top head, and the top of the array's implants."""
    left, right = column_x(0) - STRIP_WIDTH / 2, column_x(COLUMNS - 1) + STRIP_WIDTH / 2
    lowest = STRIP_TOP - max(STRIP.values()) - 2 * HEAD
    rect("RPM", left - RPM_MARGIN, lowest - RPM_MARGIN, right + RPM_MARGIN, STRIP_TOP + RPM_MARGIN)
    rect("PSDM", left - 0.11, lowest - 0.11, right + 0.11, STRIP_TOP + 0.11)
    rect("NPC", left - 0.095, lowest - 0.095, right + 0.095, STRIP_TOP + 0.095)

    ends = {}
    top_head = None
    for first, count, prefix, start, end in GROUPS:
        heads = [strip(column_x(first + index), STRIP[prefix]) for index in range(count)]
        top_head = heads[0][1]
        for index in range(0, count, 2):
            x0, x1 = column_x(first + index), column_x(first + index + 1)
            y0, y1 = heads[index][0]
            rect("LI", x0 - STRIP_WIDTH / 2, y0, x1 + STRIP_WIDTH / 2, y1)
        for index in range(1, count - 1, 2):
            x0, x1 = column_x(first + index), column_x(first + index + 1)
            y0, y1 = heads[index][1]
            rect("LI", x0 - STRIP_WIDTH / 2, y0, x1 + STRIP_WIDTH / 2, y1)
        for column, net in ((first, start), (first + count - 1, end)):
            x = column_x(column)
            region_metal(x, *top_head)
            ends.setdefault(net, []).append((x, snap((top_head[0] + top_head[1]) / 2)))

    # dummies: both heads on vss, up to the tap rail
    for column in (0, COLUMNS - 1):
        x = column_x(column)
        bottom_head, top_head = strip(x, STRIP["xreturn_p"])
        bottom, _ = region_metal(x, *bottom_head)
        region_metal(x, *top_head)
        ends.setdefault("dummy", []).append((x, bottom))
    return ends


# Coupling MIMs

PLATE_TOP = snap(2 * PLATE_MARGIN + CAP_SIDE)
ISLAND = (snap(PLATE_TOP + 1.14), snap(PLATE_TOP + 2.4))  # met3 of the top plate, 1.44 um above the capm


def capacitor(x0, lane):
    """Capm over its met3 plate, contacted at its top edge by four via3 under a met4 pad that
    runs up to a met3 island at the lane's x. Returns the via2 on the island."""
    rect("MET3", x0 - PLATE_MARGIN, 0, x0 + CAP_SIDE + PLATE_MARGIN, PLATE_TOP)
    rect("CAPM", x0, PLATE_MARGIN, x0 + CAP_SIDE, PLATE_MARGIN + CAP_SIDE)
    # Magic counts met4 over the capm against the plate below, so the pad stays small.
    edge = PLATE_MARGIN + CAP_SIDE
    for dx in (-0.25, 0.25):
        for y in (edge - 0.75, edge - 0.25):
            square("VIA3", lane + dx, y, 0.2)
    rect("MET4", lane - 0.42, edge - 0.92, lane + 0.42, ISLAND[0] + 0.61)
    rect("MET3", lane - 0.4, ISLAND[0], lane + 0.4, ISLAND[1])
    via3(lane, ISLAND[0] + 0.26)
    via2(lane, ISLAND[1] - 0.35)
    return lane, snap(ISLAND[1] - 0.35)


def main():
    ends = resistor_array()
    gate_p_lane, island_y = capacitor(PLATE_MARGIN, column_x(1))
    gate_n_lane, _ = capacitor(WIDTH - PLATE_MARGIN - CAP_SIDE, column_x(COLUMNS - 2))

    # Channel over the array: gate_bias on met1, the other ends up on met2
    bias_ends = sorted(ends["gate_bias"])
    for x, y in bias_ends:
        vline("MET1", x, y, CHANNEL + 0.15, 0.23)
    ptap = snap(CHANNEL + 0.63)
    for net in ("vdd", "vss", "bias_foot", "gate_p", "gate_n"):
        for x, y in ends[net]:
            via1(x, y)
    for x, bottom in ends["dummy"]:
        vline("MET1", x, bottom, ptap, 0.23)
    (vss_x, vss_y), = ends["vss"]
    vline("MET2", vss_x, vss_y, ptap, 0.3)
    via1(vss_x, ptap)

    # vss rail over the channel, p-taps for the rows above
    tap_strip("p", column_x(0) - 0.115, WIDTH - 0.2, ptap)

    # Row 4: turn-around mirror, squaring inverters beside it
    y4 = snap(ptap + 1.2)
    centre_x0 = snap(X - SD * 1.5 - 1.5)
    centres, gates = row("n", centre_x0, y4, 1.5, ["turn", "vss", "out"], [1.5, 1.5])
    turn4, vss4, out4 = centres
    bar4 = snap(y4 - 0.55)
    rect("POLY", gates[0][0], bar4 - 0.165, gates[1][1], bar4 + 0.165)
    for gate in gates:
        rect("POLY", gate[0], bar4, gate[1], y4)
    rect("POLY", turn4 - 0.165, bar4 - 0.165, gates[0][0], bar4 + 0.165)
    gate_contact(turn4, bar4)
    rect("LI", turn4 - 0.085, bar4, turn4 + 0.085, y4 + 0.3)
    rect("LI", vss4 - 0.085, ptap, vss4 + 0.085, y4 + 0.3)
    region_metal(turn4, y4, y4 + 1.5)
    region_metal(out4, y4, y4 + 1.5)

    # Row 5: PMOS diodes and mirrors in three islands, mirrored about X
    y5 = snap(y4 + 3.5)
    rail5 = snap(y5 - 0.5)
    pad_y = snap(y5 - 1.25)
    island = 3 * SD + 2 * 1.5
    island1, _ = row("p", X - island * 1.5 - 0.6, y5, 3.0, ["vdd", "vdd", "turn"], [1.5, 1.5])
    island2, gates2 = row("p", X - island / 2, y5, 3.0, ["diode_a", "vdd", "diode_b"], [1.5, 1.5])
    island3, _ = row("p", X + island / 2 + 0.6, y5, 3.0, ["out", "vdd", "vdd"], [1.5, 1.5])
    bar5 = snap(y5 + 3.55)
    # diode_a: xturn and xdiode_a under one bar, contacted over the diode's drain
    left_gate = (island1[2] - SD / 2 - 1.5, island1[2] - SD / 2)
    right_gate = (island3[0] + SD / 2, island3[0] + SD / 2 + 1.5)
    for (g0, g1), (h0, h1), pad in ((left_gate, gates2[0], island2[0]), (gates2[1], right_gate, island2[2])):
        rect("POLY", g0, y5 + 3.0, g1, bar5)
        rect("POLY", h0, y5 + 3.0, h1, bar5)
        rect("POLY", g0, bar5 - 0.165, h1, bar5 + 0.165)
        gate_contact(pad, bar5)
        mcon(pad, bar5)
        rect("LI", pad - 0.085, y5 + 2.7, pad + 0.085, bar5)
    # dummies on vdd
    for a, b in ((island1[0], island1[1]), (island3[1], island3[2])):
        middle = snap((a + b) / 2)
        rect("POLY", middle - 0.75, y5 + 3.0, middle + 0.75, bar5)
        rect("POLY", middle - 0.75, bar5 - 0.165, middle + 0.75, bar5 + 0.165)
        gate_contact(middle, bar5)
        rect("LI", a - 0.085, bar5 - 0.085, b + 0.085, bar5 + 0.085)
        for x in (a, b):
            rect("LI", x - 0.085, y5 + 2.7, x + 0.085, bar5)
    sources = [island1[0], island1[1], island2[1], island3[1], island3[2]]

    # turn and out cross the vdd rail on met2 to row 4
    turn5, out5 = island1[2], island3[0]
    cross = snap(y4 + 0.75)
    for upper in (turn5, out5):
        region_metal(upper, y5, y5 + 3.0)
        via1(upper, y5 + 1.5)
    vline("MET2", turn5, cross, y5 + 1.5, 0.26)
    via1(turn5, cross)
    hline("MET1", turn5 - 0.13, turn4 + 0.115, cross, 0.3)
    vline("MET2", out5, pad_y, y5 + 1.5, 0.26)
    via1(out5, pad_y)
    mcon(out5, pad_y)
    vline("MET1", out5, cross, pad_y, 0.26)
    hline("MET1", out4 - 0.115, out5 + 0.13, cross, 0.3)

    # Squaring inverter, second inverter and buffer: pfet over nfet, gate pad on the source side
    x = snap(island3[2] + SD / 2 + 0.3)
    previous = out5
    for length, p_width, n_width in ((device("xsquare_p")["l"], device("xsquare_p")["w"], device("xsquare_n")["w"]),
                                     (device("xsharp_p")["l"], device("xsharp_p")["w"], device("xsharp_n")["w"]),
                                     (device("xbuffer_p")["l"], device("xbuffer_p")["w"], device("xbuffer_n")["w"])):
        (source_p, drain_p), (gate_p,) = row("p", x, y5, p_width, ["vdd", "drain"], [length])
        (source_n, _), _ = row("n", x, y4 + 1.5 - n_width, n_width, ["vss", "drain"], [length])
        rect("POLY", gate_p[0], y4 + 1.5 - n_width, gate_p[1], y5)
        rect("POLY", source_p - 0.165, pad_y - 0.165, gate_p[0], pad_y + 0.165)
        gate_contact(source_p, pad_y)
        hline("LI", previous, source_p, pad_y, 0.17)
        rect("LI", drain_p - 0.085, y4 + 1.5 - n_width + 0.1, drain_p + 0.085, y5 + 0.3)
        rect("LI", source_n - 0.085, ptap, source_n + 0.085, y4 + 1.5 - 0.1)
        sources.append(source_p)
        previous = drain_p
        x = snap(drain_p + SD / 2 + 0.3)
    clk_x = previous
    # one implant over each row, the islands are closer than its spacing
    rect("PSDM", island1[0] - SD / 2 - 0.125, y5 - 0.125, clk_x + SD / 2 + 0.125, y5 + 3.125)
    rect("NSDM", island3[2] + SD / 2 + 0.3 - 0.125, y4 - 0.125, clk_x + SD / 2 + 0.125, y4 + 1.625)
    region_metal(clk_x, y5, y5 + device("xbuffer_p")["w"])
    via1(clk_x, y5 + device("xbuffer_p")["w"] / 2)

    # vdd rail between the pfets and the nfets, n-taps at the well's ends
    left_tap, right_tap = snap(island1[0] - SD / 2 - 0.6), snap(clk_x + SD / 2 + 0.6)
    for tap in (left_tap, right_tap):
        drawing.tap_line("n", tap, y5, y5 + 3.0)
        sources.append(tap)
    for source in sources:
        rect("LI", source - 0.085, rail5, source + 0.085, y5 + 0.3)
        mcon(source, rail5)
    hline("MET1", 0.2, right_tap + 0.3, rail5, 0.33)
    square_top = y5 + device("xsquare_p")["w"]
    rect("NWELL", left_tap - 0.31, y5 - 0.2, right_tap + 0.31, square_top + 0.2)

    # Row 3: comparator pair in the middle, AABBBBAA with a dummy on tail at each end
    y3 = snap(square_top + 2.0)
    top3 = snap(y3 + 4.0)
    pair_nets = ["tail", "tail", "diode_a", "tail", "diode_b", "tail", "diode_b", "tail", "diode_a", "tail", "tail"]
    pair_x0 = snap(X - (len(pair_nets) * SD + (len(pair_nets) - 1) * 0.5) / 2)
    pair, pair_gates = row("n", pair_x0, y3, 4.0, pair_nets, [0.5] * 10)
    bar_a, bar_b, tail_bar = snap(y3 - 0.55), snap(top3 + 0.55), snap(top3 + 1.1)
    a_gates, b_gates = [1, 2, 7, 8], [3, 4, 5, 6]
    for index in a_gates:
        rect("POLY", pair_gates[index][0], bar_a, pair_gates[index][1], y3)
    rect("POLY", pair_gates[1][0], bar_a - 0.165, pair_gates[8][1], bar_a + 0.165)
    for index in b_gates:
        rect("POLY", pair_gates[index][0], top3, pair_gates[index][1], bar_b)
    rect("POLY", pair_gates[3][0], bar_b - 0.165, pair_gates[6][1], bar_b + 0.165)
    # A on gate_p below, contacted over the middle tail region
    gate_contact(X, bar_a)
    mcon(X, bar_a)
    via1(X, bar_a)
    hline("MET2", gate_p_lane - 0.15, X, bar_a, 0.3)
    # B on gate_n above, contacted over a diode_b region, out on met1 to the right
    b_pad = pair[4]
    gate_contact(b_pad, bar_b)
    mcon(b_pad, bar_b)
    hline("MET1", b_pad - 0.145, gate_n_lane + 0.13, bar_b, 0.3)
    via1(gate_n_lane, bar_b)
    # dummies: every terminal on tail
    for index, (a, b) in ((0, (pair[0], pair[1])), (9, (pair[9], pair[10]))):
        g0, g1 = pair_gates[index]
        rect("POLY", g0, top3, g1, bar_b)
        gate_contact(snap((g0 + g1) / 2), bar_b, li=False)
        rect("LI", a - 0.085, bar_b - 0.085, b + 0.085, bar_b + 0.085)
    for centre, net in zip(pair, pair_nets):
        if net == "tail":
            rect("LI", centre - 0.085, top3 - 0.3, centre + 0.085, tail_bar + 0.085)

    # drains down to the diode pads of row 5, diode_a on the upper met2 line
    line_a, line_b = snap(bar_a - 0.6), snap(bar_a - 1.2)
    for centre, net in zip(pair, pair_nets):
        if net.startswith("diode"):
            low, _ = region_metal(centre, y3, top3)
            line = line_a if net == "diode_a" else line_b
            vline("MET1", centre, line, low, 0.23)
            via1(centre, line)
    hline("MET2", pair[2] - 0.13, pair[8] + 0.13, line_a, 0.3)
    hline("MET2", pair[4] - 0.13, island2[2] + 0.13, line_b, 0.3)
    for x, line in ((island2[0], line_a), (island2[2], line_b)):
        via1(x, line)
        vline("MET1", x, bar5, line, 0.26)

    # Bias diode right of the pair, four fingers like the pair's, gate bar below
    diode_nets = ["bias_foot", "bias_foot", "gate_bias", "bias_foot", "gate_bias", "bias_foot", "bias_foot"]
    diode, diode_gates = row("n", snap(pair_x0 + 9.09), y3, 4.0, diode_nets, [0.5] * 6)
    rect("POLY", diode_gates[1][0], bar_a - 0.165, diode_gates[4][1], bar_a + 0.165)
    for gate in diode_gates[1:5]:
        rect("POLY", gate[0], bar_a, gate[1], y3)
    for pad in (diode[2], diode[4]):
        gate_contact(pad, bar_a)
        rect("LI", pad - 0.085, bar_a, pad + 0.085, y3 + 0.3)
    mcon(diode[2], bar_a)
    via1(diode[2], bar_a)
    for index, (a, b) in ((0, (diode[0], diode[1])), (5, (diode[5], diode[6]))):
        g0, g1 = diode_gates[index]
        rect("POLY", g0, bar_a, g1, y3)
        gate_contact(snap((g0 + g1) / 2), bar_a, li=False)
        rect("LI", a - 0.085, bar_a - 0.085, b + 0.085, bar_a + 0.085)
        for x in (a, b):
            rect("LI", x - 0.085, bar_a, x + 0.085, y3 + 0.3)
    foot_line = snap(bar_a - 0.5)
    for centre, net in zip(diode, diode_nets):
        if net == "bias_foot":
            low, _ = region_metal(centre, y3, top3)
            vline("MET1", centre, foot_line, low, 0.23)
    hline("MET1", diode[0] - 0.115, diode[-1] + 0.115, foot_line, 0.3)
    (foot_x, foot_y), = ends["bias_foot"]
    via1(foot_x, foot_line)
    vline("MET2", foot_x, foot_y, foot_line, 0.3)
    vline("MET2", diode[2], CHANNEL, bar_a, 0.3)
    via1(diode[2], CHANNEL)
    hline("MET1", bias_ends[0][0] - 0.115, diode[2] + 0.13, CHANNEL, 0.34)
    rect("NSDM", pair_x0 - 0.125, y3 - 0.125, diode[-1] + SD / 2 + 0.125, top3 + 0.125)

    # Lanes from the array: gate_p and gate_n from their islands, vdd to the rail of row 5
    vline("MET2", gate_p_lane, island_y, bar_a + 0.15, 0.3)
    vline("MET2", gate_n_lane, island_y, bar_b, 0.3)
    (vdd_x, vdd_y), = ends["vdd"]
    vline("MET2", vdd_x, vdd_y, rail5, 0.3)
    via1(vdd_x, rail5)

    # p-tap rail over row 3
    tap_a = snap(tail_bar + 0.6)
    tap_strip("p", 1.0, WIDTH - 0.2, tap_a)

    # Row 1: sinks and tails on vbn, followers in the middle on their own diffusion
    y1 = snap(tap_a + 1.1)
    follow_half = (3 * SD + 2 * FOLLOW_LENGTH) / 2
    side = 3 * SD + 2 * 2.0
    left, _ = row("n", X - follow_half - 0.4 - side, y1, 2.0, ["tail", "vss", "follow_p"], [2.0, 2.0])
    follow, follow_gates = row("n", X - follow_half, y1, FOLLOW_WIDTH, ["follow_p", "vdd", "follow_n"],
                               [FOLLOW_LENGTH, FOLLOW_LENGTH])
    right, _ = row("n", X + follow_half + 0.4, y1, 2.0, ["follow_n", "vss", "tail"], [2.0, 2.0])
    vbn_bar = snap(y1 - 0.55)
    vbn_x = 10.45
    rect("POLY", left[0] + SD / 2, vbn_bar - 0.165, right[2] - SD / 2, vbn_bar + 0.165)
    for a, b in ((left[0], left[1]), (left[1], left[2]), (right[0], right[1]), (right[1], right[2])):
        rect("POLY", a + SD / 2, vbn_bar, b - SD / 2, y1)
    gate_contact(vbn_x, vbn_bar)
    mcon(vbn_x, vbn_bar)
    via1(vbn_x, vbn_bar)
    for x in (left[1], right[1]):
        rect("LI", x - 0.085, tap_a, x + 0.085, y1 + 0.3)
    for a, b in ((left[2], follow[0]), (follow[2], right[0])):
        hline("LI", a - 0.085, b + 0.085, y1 + 1.0, 0.17)
    rect("NSDM", left[0] - SD / 2 - 0.125, y1 - 0.125, right[2] + SD / 2 + 0.125, y1 + 2.125)

    # tails to the pair's tail bar
    hline("LI", left[0] - 0.165, right[2] + 0.165, tail_bar, 0.17)
    for x in (left[0], right[2]):
        region_metal(x, y1, y1 + 2.0)
        via1(x, y1 + 1.0)
        vline("MET2", x, tail_bar, y1 + 1.0, 0.26)
        via1(x, tail_bar)
        mcon(x, tail_bar)

    # follower outputs up on met3 and down the sides to the plates
    follow_top = y1 + FOLLOW_WIDTH
    for x, strap in ((follow[0], 0.0), (follow[2], WIDTH - 0.6)):
        region_metal(x, y1, follow_top)
        via1(x, y1 + 1.0)
        via2(x, y1 + 1.0)
        rect("MET3", min(x, strap), y1 + 0.75, max(x, strap + 0.6), y1 + 1.25)
        rect("MET3", strap, PLATE_TOP - 0.1, strap + 0.6, y1 + 1.25)

    # follower gates up to their pads, inp and inn out through a short met1 jog
    pad = snap(follow_top + 0.55)
    vdd_line = snap(follow_top + 1.2)
    height = snap(follow_top + 2.0)
    pins = {}
    for (g0, g1), net, pin_x in ((follow_gates[0], "inp", X - 0.85), (follow_gates[1], "inn", X + 0.85)):
        middle = snap((g0 + g1) / 2)
        rect("POLY", g0, follow_top, g1, pad)
        gate_contact(middle, pad)
        mcon(middle, pad)
        hline("MET1", min(middle, pin_x) - 0.145, max(middle, pin_x) + 0.145, pad, 0.23)
        via1(pin_x, pad)
        pins[net] = (pin_x - 0.35, pad - 0.2, pin_x + 0.35)
    low, _ = region_metal(follow[1], y1, follow_top)
    vline("MET1", follow[1], low, vdd_line + 0.15, 0.23)
    hline("MET1", 0.37, follow[1] + 0.115, vdd_line, 0.3)
    via1(0.5, vdd_line)

    # Supplies and the remaining lanes up to the pins
    vline("MET2", 0.5, rail5, height - 1.0, 0.6)
    via1(0.5, rail5)
    vline("MET2", WIDTH - 0.5, ptap, height - 1.0, 0.6)
    for y in (ptap, tap_a):
        via1(WIDTH - 0.5, y)
    vline("MET2", vbn_x, vbn_bar, height - 1.0, 0.26)
    vline("MET2", clk_x, y5 + 1.0, height - 1.0, 0.26)
    pins["vdd"] = (0.2, height - 1.0, 1.7)
    pins["vbn"] = (vbn_x - 0.35, height - 1.0, vbn_x + 0.35)
    pins["clk"] = (clk_x - 0.35, height - 1.0, clk_x + 0.35)
    pins["vss"] = (WIDTH - 1.5, height - 1.0, WIDTH)
    for net, (x0, y0, x1) in pins.items():
        drawing.pin("MET2", net, x0, y0, x1, height)

    path = drawing.write(OUTPUT)
    box = drawing.cell.bounding_box()
    print(f"{path.relative_to(ROOT)}: {len(drawing.cell.polygons)} shapes, "
          f"box {box[0][0]:.3f} {box[0][1]:.3f} {box[1][0]:.3f} {box[1][1]:.3f}")
    for net, (x0, y0, x1) in sorted(pins.items(), key=lambda item: item[1][0]):
        print(f"  {net}: x {x0:.3f} to {x1:.3f}")


if __name__ == "__main__":
    main()
