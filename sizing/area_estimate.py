#!/usr/bin/env python3
# Area estimate of the blocks that are not drawn, scaled by the drawn core's own density

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
REPORT = ROOT / "build" / "signoff" / "core" / "report.json"
DRAWN = "whirl_core"
UNDRAWN = ("whirl_bias", "whirl_opamp", "whirl_conv", "whirl_tempco")

# Footprint margins, um: contacts beside a gate, heads of a poly strip, spacing round a MIM
GATE_MARGIN = 1.0
WIDTH_MARGIN = 0.5
HEAD_MARGIN = 3.0
STRIP_MARGIN = 1.0
MIM_MARGIN = 1.0

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")


class AreaError(Exception):
    pass


def subcircuits():
    found = {}
    for path in sorted(CELLS.glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            line = line.split("$")[0]
            match = SUBCKT.match(line)
            if match:
                name = match[1].lower()
                found[name] = []
            elif name and ENDS.match(line):
                name = None
            elif name and line.strip().lower().startswith("x"):
                found[name].append(line)
    return found


def footprint(line):
    """Drawn area of one kit device in um2, with its margins, or None for a project subcircuit."""
    fields = [field for field in line.split() if "=" not in field]
    model = fields[-1].lower()
    values = {key.lower(): float(value) for key, value in PARAMETER.findall(line)}
    if model.startswith("sky130_fd_pr__nfet") or model.startswith("sky130_fd_pr__pfet"):
        return (values["l"] + GATE_MARGIN) * (values["w"] + WIDTH_MARGIN * values.get("nf", 1))
    if model.startswith("sky130_fd_pr__res"):
        return (values["w"] + STRIP_MARGIN) * (values["l"] + HEAD_MARGIN)
    if model.startswith("sky130_fd_pr__cap_mim"):
        return (values["w"] + MIM_MARGIN) * (values["l"] + MIM_MARGIN)
    if model.startswith("sky130_"):
        raise AreaError(f"no footprint for {model}")
    return None


def device_area(name, cells, depth=0):
    if name not in cells:
        raise AreaError(f"no subcircuit {name} under cells/")
    if depth > 10:
        raise AreaError(f"{name} nests too deep")
    total = 0.0
    for line in cells[name]:
        area = footprint(line)
        if area is None:
            fields = [field for field in line.split() if "=" not in field]
            area = device_area(fields[-1].lower(), cells, depth + 1)
        total += area
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("report", nargs="?", type=Path, default=REPORT)
    arguments = parser.parse_args()
    if not arguments.report.is_file():
        raise AreaError(f"{arguments.report} is missing; `signoff run signoff/core.toml` writes it")
    figures = json.loads(arguments.report.read_text()).get("figures", {})
    drawn = figures.get(f"{DRAWN}.area_um2")
    if not isinstance(drawn, (int, float)) or not math.isfinite(drawn) or drawn <= 0:
        raise AreaError(f"{arguments.report} has no area of {DRAWN}")

    cells = subcircuits()
    density = drawn / device_area(DRAWN, cells)
    print("| block | device footprint (um2) | estimate (um2) |")
    print("|---|---|---|")
    print(f"| {DRAWN} (drawn) | {device_area(DRAWN, cells):.0f} | {drawn:.0f} |")
    total = drawn
    for name in UNDRAWN:
        estimate = device_area(name, cells) * density
        total += estimate
        print(f"| {name} | {device_area(name, cells):.0f} | {estimate:.0f} |")
    print(f"| whole IP | | {total:.0f} |")
    print()
    print(f"The drawn core covers {density:.2f} times its device footprint, and the undrawn blocks are scaled by the same.")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AreaError, KeyError, ValueError, OSError) as error:
        print(f"area_estimate.py: {error}", file=sys.stderr)
        sys.exit(1)
