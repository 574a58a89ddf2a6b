#!/usr/bin/env python3
"""Command bench that sums the extracted wiring capacitance of whirl_top's inner nets."""

import os
import re
import sys
from pathlib import Path

CELL = "whirl_top"
NETS = ["vbn", "vtail", "rep", "outp", "outn", "vcomp"]


def net_capacitance(text, cell=CELL):
    """{net: F} of every capacitor of the cell's extracted subcircuit, counted at both ends."""
    found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    totals = {}
    for line in found.group(0).splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0][0] in "cC":
            value = float(parts[3])
            for node in parts[1:3]:
                totals[node] = totals.get(node, 0.0) + value
    if not totals:
        raise ValueError(f"{cell} has no wiring capacitors; is the netlist extracted?")
    return totals


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        totals = net_capacitance(netlist.read_text())
        missing = [net for net in NETS if net not in totals]
        if missing:
            raise ValueError(f"no capacitor on {', '.join(missing)}")
    except (OSError, ValueError) as error:
        print(f"wiring bench failed: {netlist}: {error}", file=sys.stderr)
        return 1
    for net in NETS:
        print(f"{net}_ff = {totals[net] * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
