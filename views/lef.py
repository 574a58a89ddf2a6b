import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from primitives import LAYERS  # noqa: E402

SOURCE = ROOT / "build/gds/whirl_top.gds"
OUTPUT = ROOT / "build/lef/whirl_top.lef"

# (direction, use) of each port
PORTS = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "vref": ("INPUT", "ANALOG"),
    "trim0": ("INPUT", "SIGNAL"),
    "trim1": ("INPUT", "SIGNAL"),
    "trim2": ("INPUT", "SIGNAL"),
    "trim3": ("INPUT", "SIGNAL"),
    "clk": ("OUTPUT", "CLOCK"),
}
METALS = [("LI", "li1"), ("MET1", "met1"), ("MET2", "met2"), ("MET3", "met3"), ("MET4", "met4")]


def number(value):
    return f"{value:.3f}"


def pins(cell):
    """{port: (lef layer, box)} from each label of the top cell and the shape of its layer under it."""
    found = {}
    for label in cell.labels:
        for name, lef in METALS:
            if (label.layer, label.texttype) != LAYERS[name + "TXT"]:
                continue
            x, y = label.origin
            boxes = [polygon.bounding_box() for polygon in cell.polygons
                     if (polygon.layer, polygon.datatype) == LAYERS[name]]
            # the pin's own rectangle, centred on its label
            under = [box for box in boxes if abs(box[0][0] + box[1][0] - 2 * x) < 0.011
                     and abs(box[0][1] + box[1][1] - 2 * y) < 0.011]
            if not under:
                raise SystemExit(f"{SOURCE.name}: label {label.text} has no {lef} rectangle centred on it")
            found[label.text] = (lef, under[0])
    if set(found) != set(PORTS):
        raise SystemExit(f"{SOURCE.name}: ports {sorted(found)}, expected {sorted(PORTS)}")
    return found


def main():
    cell = gdstk.read_gds(SOURCE).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise SystemExit(f"{SOURCE.name}: lower left corner at ({x0}, {y0}), not at the origin")
    found = pins(cell)

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(x1)} BY {number(y1)} ;", "  SYMMETRY X Y ;"]
    for port, (direction, use) in PORTS.items():
        layer, ((a, b), (c, d)) = found[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layer} ;", f"        RECT {number(a)} {number(b)} {number(c)} {number(d)} ;",
                  "    END", f"  END {port}"]

    # Every metal is an obstruction, except the pins' column at the left edge on their layers
    pin_edge = max(box[1][0] for layer, box in found.values())
    pin_layers = {layer for layer, box in found.values()}
    lines.append("  OBS")
    for name, lef in METALS:
        left = pin_edge if lef in pin_layers else 0
        lines += [f"    LAYER {lef} ;", f"      RECT {number(left)} 0.000 {number(x1)} {number(y1)} ;"]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text("\n".join(lines))
    print(f"{OUTPUT.relative_to(ROOT)}: {len(PORTS)} pins, {number(x1)} x {number(y1)} um")


if __name__ == "__main__":
    main()
