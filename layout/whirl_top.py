from pathlib import Path

import gdstk

from primitives import LAYERS, Drawing, snap, spread

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds"
OUTPUT = GDS / "whirl_top.gds"

# Blocks in one row under the core, left to right, with the top-level net of each port
# whose name differs from it
ROW = [
    ("whirl_tempco", {}),
    ("whirl_conv", {"inp": "outp", "inn": "outn"}),
    ("whirl_opamp", {"inp": "rep", "inn": "vref", "out": "vtail"}),
    ("whirl_bias", {}),
]
BLOCK_GAP = 2.0

# Channel between the core and the row, one met3 track a net, top to bottom. outp and
# outn have vref between them, and clk runs next to vss, far from the ring.
TRACKS = [("vdd", 2.0), ("rep", 0.4), ("outp", 0.4), ("vref", 0.4), ("outn", 0.4), ("vtail", 0.4),
          ("vcomp", 0.4), ("vbn", 0.4), ("clk", 0.4), ("vss", 2.0)]
TRACK_SPACE = 0.8
CHANNEL_CLEARANCE = 1.2

# Ports of whirl_top on met3 at the left edge
EDGE_PINS = ["vdd", "vss", "vref", "clk"]
PIN_LENGTH = 1.0
EDGE_MARGIN = 0.5

# Drops from the core to the channel on met4, so they cross no block's met2 riser.
# (net, x, y, vias below met3): met3 pads of the core's rep, outp and outn tracks, reached
# by a short met3 bridge left of each track's end; vtail's met1 pad; vcomp's met2 pad;
# the vss tap rail; and the right MIM plate on vdd.
CORE_DROPS = [
    ("rep", 9.6, -1.6, "bridge"),
    ("outp", 7.6, -8.0, "bridge"),
    ("outn", 11.5, -14.4, "bridge"),
    ("vtail", 23.0, -25.25, "met1"),
    ("vcomp", -10.25, -18.35, "met2"),
    ("vss", -7.5, -38.165, "met1"),
    ("vss", -5.0, -38.165, "met1"),
    ("vdd", 76.0, -0.3, "met3"),
    ("vdd", 80.0, -0.3, "met3"),
]
BRIDGE = 0.8

# Trim inputs: via1 and via2 on each inverter's met1 input pad, then met3 up to a height of
# its own and left to the edge. The met2 lines beside the pads carry the inverted bits.
TRIM_PAD_Y = 139.58
TRIMS = [("trim0", -8.55, 139.58), ("trim1", -6.55, 141.2), ("trim2", -4.55, 142.8), ("trim3", -2.55, 144.4)]


def read_block(name):
    library = gdstk.read_gds(GDS / f"{name}.gds")
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise SystemExit(f"{name}.gds: no cell {name}")
    return cells[name]


def block_pins(cell):
    """{port: (x0, x1, y1)} of the met2 pins that reach the block's top edge."""
    metal = LAYERS["MET2"]
    text = LAYERS["MET2TXT"]
    top = cell.bounding_box()[1][1]
    shapes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == metal]
    pins = {}
    for label in cell.labels:
        if (label.layer, label.texttype) != text:
            continue
        x, y = label.origin
        found = [box for box in shapes if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]
                 and abs(box[1][1] - top) < 1e-6]
        if not found:
            raise SystemExit(f"{cell.name}: pin {label.text} does not reach the top edge on met2")
        (x0, y0), (x1, y1) = found[0]
        pins[label.text] = (x0, x1, y1)
    return pins


def main():
    drawing = Drawing("whirl_top")
    cell = drawing.cell
    core = read_block("whirl_core")
    cell.add(gdstk.Reference(core))
    (core_left, core_bottom), _ = core.bounding_box()

    # track centres
    track_y, y = {}, core_bottom - CHANNEL_CLEARANCE
    for net, width in TRACKS:
        track_y[net] = snap(y - width / 2)
        y -= width + TRACK_SPACE
    track_width = dict(TRACKS)
    row_top = snap(y + TRACK_SPACE - CHANNEL_CLEARANCE)
    users = {net: [] for net, width in TRACKS}

    # blocks, top edges on one line, right of the pins' column
    edge = snap(core_left - EDGE_MARGIN)
    x = edge + PIN_LENGTH + EDGE_MARGIN
    for name, nets in ROW:
        block = read_block(name)
        (x0, y0), (x1, y1) = block.bounding_box()
        dx, dy = snap(x - x0), snap(row_top - y1)
        pins = block_pins(block)

        # A flattened layout would join two blocks' ports of one name, such as the op-amp's
        # inp and the converter's, so ports named apart from their net lose their labels here.
        block.remove(*[label for label in block.labels if label.text in nets])
        cell.add(gdstk.Reference(block, (dx, dy)))
        for port, (left, right, top) in pins.items():
            net = nets.get(port, port)
            if net not in track_y:
                raise SystemExit(f"{name}: no track for port {port}")
            left, right = snap(left + dx), snap(right + dx)
            centre = track_y[net]
            drawing.rect("MET2", left, top + dy, right, centre + 0.185)
            for via in spread(left + 0.01, right - 0.01, 0.28, 0.6):
                drawing.via2(via, centre)
            users[net] += [left, right]
        x += x1 - x0 + BLOCK_GAP

    # core drops
    for net, x, y, start in CORE_DROPS:
        if start == "bridge":
            drawing.hline("MET3", x - 0.25, x + BRIDGE, y, 0.3)
        if start == "met1":
            drawing.via1(x, y)
        if start in ("met1", "met2"):
            drawing.via2(x, y)
        drawing.via3(x, y)
        drawing.via3(x, track_y[net])
        drawing.vline("MET4", x, track_y[net] - 0.25, y + 0.25, 0.5)
        users[net] += [x - 0.25, x + 0.25]

    # trims to the left edge
    for net, x, y in TRIMS:
        drawing.via1(x, TRIM_PAD_Y)
        drawing.via2(x, TRIM_PAD_Y)
        drawing.vline("MET3", x, TRIM_PAD_Y, y + 0.2, 0.4)
        drawing.hline("MET3", edge, x + 0.2, y, 0.4)
        drawing.pin("MET3", net, edge, y - 0.2, edge + PIN_LENGTH, y + 0.2)

    # tracks, and the ports on them
    for net in EDGE_PINS:
        users[net].append(edge)
    for net, xs in users.items():
        if not xs:
            raise SystemExit(f"track {net} has no user")
        drawing.hline("MET3", min(xs), max(xs), track_y[net], track_width[net])
        if net in EDGE_PINS:
            half = track_width[net] / 2
            drawing.pin("MET3", net, edge, track_y[net] - half, edge + PIN_LENGTH, track_y[net] + half)

    # lower left corner to the origin
    (left, bottom), _ = cell.bounding_box()
    shift = (-snap(left), -snap(bottom))
    for item in cell.polygons + cell.references + cell.labels:
        if isinstance(item, gdstk.Polygon):
            item.translate(shift)
        else:
            item.origin = (snap(item.origin[0] + shift[0]), snap(item.origin[1] + shift[1]))
    drawing.write(OUTPUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
