import math
import os
import re
from pathlib import Path

import gdstk

GRID = 0.005
SD = 0.33       # contacted source or drain, licon 0.08 from each side
ENDCAP = 0.13


def tech_layers():
    """GDS numbers of Magic's cifinput layers, read from the kit."""
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"
    text = tech.read_text()
    start = text.index("\ncifinput")
    end = text.index("\n style  rdlimport", start) if "\n style  rdlimport" in text[start:] else len(text)
    layers = {}
    for name, layer, datatype in re.findall(r"^\s*calma\s+(\w+)\s+(\d+)\s+(\d+)", text[start:end], re.M):
        layers.setdefault(name, (int(layer), int(datatype)))
    return layers


LAYERS = tech_layers()


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def spread(start, stop, size, pitch):
    """Centres of as many cuts of one size as fit in [start, stop]."""
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-6)) + 1)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [snap(first + index * pitch) for index in range(count)]


def instance(schematic, name):
    """Numeric parameters of one instance line of a schematic's text, its comment left out."""
    found = re.search(rf"^{name}\s+[^$\n]*", schematic, re.M)
    if not found:
        raise SystemExit(f"schematic: no instance {name}")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([\d.eE+-]+)", found.group(0))}


class Drawing:
    """One flat cell and the shapes that every block draws with."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        number, datatype = LAYERS[layer + "TXT"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    # Vias

    def mcon(self, x, y):
        self.square("MCON", x, y, 0.17)
        self.rect("LI", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("MET1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via1(self, x, y):
        self.square("VIA1", x, y, 0.15)
        self.rect("MET1", x - 0.13, y - 0.165, x + 0.13, y + 0.165)
        self.rect("MET2", x - 0.13, y - 0.165, x + 0.13, y + 0.165)

    def via2(self, x, y):
        self.square("VIA2", x, y, 0.2)
        self.rect("MET2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.square("MET3", x, y, 0.5)

    def via3(self, x, y):
        self.square("VIA3", x, y, 0.2)
        self.rect("MET3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        self.square("MET4", x, y, 0.5)

    def gate_contact(self, x, y, li=True):
        """Poly pad with one licon, and its li unless a line passes over it."""
        self.square("POLY", x, y, 0.33)
        self.square("CONT", x, y, 0.17)
        self.square("NPC", x, y, 0.37)
        if li:
            self.rect("LI", x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    def pin(self, layer, text, x0, y0, x1, y1):
        """A port: metal with its label at the centre."""
        self.rect(layer, x0, y0, x1, y1)
        self.label(layer, text, (x0 + x1) / 2, (y0 + y1) / 2)

    # Devices

    def fingers(self, kind, x0, y0, width, nets, length=0.15):
        """One diffusion with contacted regions for nets and gates between them.
        Returns the x of each region's centre and each gate's (x0, x1)."""
        count = len(nets)
        x1 = x0 + count * SD + (count - 1) * length
        self.rect("DIFF", x0, y0, x1, y0 + width)
        self.rect("PSDM" if kind == "p" else "NSDM", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
        centres, gates = [], []
        for index in range(count):
            centre = snap(x0 + index * (SD + length) + SD / 2)
            centres.append(centre)
            cuts = spread(y0 + 0.06, y0 + width - 0.06, 0.17, 0.34)
            for y in cuts:
                self.square("CONT", centre, y, 0.17)
            self.rect("LI", centre - 0.085, cuts[0] - 0.165, centre + 0.085, cuts[-1] + 0.165)
            if index < count - 1:
                gate = snap(x0 + (index + 1) * SD + index * length)
                gates.append((gate, snap(gate + length)))
                self.rect("POLY", gate, y0 - ENDCAP, gate + length, y0 + width + ENDCAP)
        return centres, gates

    def region_metal(self, x, y0, y1):
        """mcons along a contacted region from y0 to y1 and a met1 strip over them."""
        cuts = spread(y0 + 0.2, y1 - 0.2, 0.17, 0.36)
        for y in cuts:
            self.square("MCON", x, y, 0.17)
        self.rect("MET1", x - 0.115, cuts[0] - 0.145, x + 0.115, cuts[-1] + 0.145)
        return cuts[0] - 0.145, cuts[-1] + 0.145

    def tap_strip(self, kind, x0, x1, y):
        """A 0.33 um tap row under li and a met1 rail, centred on y."""
        self.rect("TAP", x0, y - 0.165, x1, y + 0.165)
        self.rect("NSDM" if kind == "n" else "PSDM", x0 - 0.125, y - 0.29, x1 + 0.125, y + 0.29)
        self.rect("LI", x0, y - 0.085, x1, y + 0.085)
        for x in spread(x0 + 0.12, x1 - 0.12, 0.17, 0.34):
            self.square("CONT", x, y, 0.17)
        for x in spread(x0 + 0.06, x1 - 0.06, 0.17, 0.36):
            self.square("MCON", x, y, 0.17)
        self.rect("MET1", x0, y - 0.165, x1, y + 0.165)

    def tap_column(self, x, y0, y1):
        """A vertical p-tap under li, 0.26 um wide."""
        self.rect("TAP", x - 0.13, y0, x + 0.13, y1)
        self.rect("PSDM", x - 0.255, y0 - 0.125, x + 0.255, y1 + 0.125)
        for y in spread(y0 + 0.12, y1 - 0.12, 0.17, 0.34):
            self.square("CONT", x, y, 0.17)
        self.rect("LI", x - 0.085, y0, x + 0.085, y1)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(self.cell.name, unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(path)
        return path

    def resistor_strip(self, x, bottom, width, length):
        """A straight res_high_po strip centred on x: poly, POLYRES over the body, and one
        2.0 um licon slot column a 0.71 um pitch in each 2.08 um head, under li. Returns the
        y spans of its bottom and top heads."""
        head = 2.08
        top = bottom + length + 2 * head
        self.rect("POLY", x - width / 2, bottom, x + width / 2, top)
        self.rect("POLYRES", x - width / 2, bottom + head, x + width / 2, top - head)
        for slot in spread(x - width / 2 + 0.08, x + width / 2 - 0.08, 0.19, 0.71):
            for y0 in (bottom + 0.08, top - head):
                self.rect("CONT", slot - 0.095, y0, slot + 0.095, y0 + 2.0)
        spans = [(snap(bottom), snap(bottom + head)), (snap(top - head), snap(top))]
        for y0, y1 in spans:
            self.rect("LI", x - width / 2, y0, x + width / 2, y1)
        return spans

    def tap_line(self, kind, x, y0, y1):
        """A vertical tap 0.26 um wide, kind "p" or "n", under li, mcons and a met1 strip."""
        self.rect("TAP", x - 0.13, y0, x + 0.13, y1)
        self.rect("PSDM" if kind == "p" else "NSDM", x - 0.255, y0 - 0.125, x + 0.255, y1 + 0.125)
        for y in spread(y0 + 0.12, y1 - 0.12, 0.17, 0.34):
            self.square("CONT", x, y, 0.17)
        self.rect("LI", x - 0.085, y0, x + 0.085, y1)
        self.region_metal(x, y0, y1)

    def head_metal(self, x0, x1, y0, y1, strip_width):
        """li, mcons and met1 over one resistor head, or over two neighbouring heads joined,
        from the strip at x0 to the one at x1."""
        self.rect("LI", x0 - strip_width / 2, y0, x1 + strip_width / 2, y1)
        for x in {x0, x1}:
            for y in spread(y0 + 0.06, y1 - 0.06, 0.17, 0.36):
                self.square("MCON", x, y, 0.17)
        self.rect("MET1", x0 - 0.145, y0, x1 + 0.145, y1)
