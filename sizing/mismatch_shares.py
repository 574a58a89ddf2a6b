#!/usr/bin/env python3
# Shares of the gate line's mismatch, from operating points of the schematic IP at one corner

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

SIZING = Path(__file__).resolve().parent
ROOT = SIZING.parent
CELLS = ROOT / "cells"
RUNS = ROOT / "build" / "mismatch_shares"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(SIZING))

from trim_table import FAILURES, STANDARD_CELLS, library_lines, spice_options  # noqa: E402
from whirl import spice  # noqa: E402
from whirl.waveform import WaveformError, clock_figures, read_table  # noqa: E402

# Supply and temperature of the signoff corners
POINTS = {"tt": (1.8, 27), "ss": (1.62, -40), "ff": (1.98, 125), "sf": (1.8, 27), "fs": (1.8, 27)}

# Leaf cells in the order that their users need them
LEAVES = ["whirl_bias", "whirl_opamp", "whirl_load", "whirl_stage", "whirl_ring", "whirl_replica", "whirl_core",
          "whirl_tempco", "whirl_conv"]

# Groups of devices, by cell and instance name. whirl_replica's load is renamed so that it
# can be told from the eight loads of the ring.
GROUPS = [
    ("whirl_tempco xdiode", lambda cell, name: cell == "whirl_tempco" and name.startswith("xdiode")),
    ("whirl_tempco xsink", lambda cell, name: cell == "whirl_tempco" and name.startswith("xsink")),
    ("whirl_tempco xtop, xbottom", lambda cell, name: cell == "whirl_tempco" and name.startswith(("xtop", "xbottom"))),
    ("whirl_tempco xhold", lambda cell, name: cell == "whirl_tempco" and name.startswith("xhold")),
    ("whirl_opamp xmirror_diode, xmirror_out", lambda cell, name: cell == "whirl_opamp" and name.startswith("xmirror")),
    ("whirl_opamp xinput_plus, xinput_minus", lambda cell, name: cell == "whirl_opamp" and name.startswith("xinput")),
    ("whirl_opamp, the rest", lambda cell, name: cell == "whirl_opamp" and not name.startswith(("xmirror", "xinput"))),
    ("whirl_replica pair and tails", lambda cell, name: cell == "whirl_replica"),
    ("whirl_replica load", lambda cell, name: cell == "whirl_load_replica"),
    ("ring", lambda cell, name: cell in ("whirl_stage", "whirl_load", "whirl_ring")),
    ("whirl_bias, whirl_conv", lambda cell, name: cell in ("whirl_bias", "whirl_conv")),
]

DEVICE = re.compile(r"^(x\w+)\s.*\b(sky130_fd_pr__(?:nfet_01v8|pfet_01v8|res_high_po))\b")
SUBCKT = re.compile(r"^\.subckt\s+(\w+)", re.I)
INCLUDE = re.compile(r"^\s*\.include\b.*$", re.I | re.M)
SHIFT_MV = 5.0
LINE_FROM_S = 4e-6


def cell_text(name):
    return INCLUDE.sub("", (CELLS / f"{name}.spice").read_text())


def netlist(keep=None):
    """Every cell of whirl_top, with the mismatch of each fet and strip outside keep removed.
    The kit divides a device's mismatch draw by sqrt(mult) and uses mult nowhere else, so
    mult = 1e12 takes the mismatch away and leaves the device as it is. Every device keeps its
    place, so a seed draws the same numbers for it whatever the group."""
    texts = {name: cell_text(name) for name in LEAVES}
    replica_load = texts["whirl_load"].replace(".subckt whirl_load ", ".subckt whirl_load_replica ")
    replica_load = replica_load.replace(".ends whirl_load", ".ends whirl_load_replica")
    texts["whirl_replica"] = re.sub(r" whirl_load$", " whirl_load_replica", texts["whirl_replica"], flags=re.M)
    texts["whirl_replica"] = replica_load + "\n" + texts["whirl_replica"]

    lines = []
    for name in LEAVES:
        cell = None
        for line in texts[name].splitlines():
            found = SUBCKT.match(line)
            if found:
                cell = found[1]
            device = DEVICE.match(line)
            if device and keep is not None and not keep(cell, device[1]):
                line = line.partition("$")[0].rstrip() + " mult=1e12"
            lines.append(line)
    return lines


def header(title, corner, seed, mismatch):
    vdd, temp = POINTS[corner]
    return [f"* {title}", *library_lines(corner), f".param MC_MM_SWITCH={1 if mismatch else 0}",
            f".option seed={seed} {spice_options()}".rstrip(), f".temp {temp}", f".param vdd={vdd}"]


def gate_line(folder, corner, seed, keep):
    """vcomp at the operating point of one mismatch sample."""
    lines = [*header("gate line of one sample", corner, seed, True), *netlist(keep), cell_text("whirl_top"),
             (ROOT / "benches" / "sources.spice").read_text(), "cclk clk 0 20f",
             "xdut vdd 0 vref trim0 trim1 trim2 trim3 clk whirl_top",
             ".control", "set num_threads=1", "op", "let vcomp = v(xdut.vcomp)", "print vcomp", ".endc", ".end"]
    text = spice.run_in_folder(folder, f"seed_{seed}", lines)
    return spice.printed(text, ["vcomp"], folder / f"seed_{seed}.log")["vcomp"]


def frequency(folder, corner, shift_mv):
    """Clock frequency, and the mean of the core's gate line over the measured window, with a
    source of shift_mv between whirl_tempco's line and the core's. The replica loop answers the
    step and moves whirl_tempco's line too, so the core's line is measured, not assumed."""
    top = cell_text("whirl_top").replace(" rep outp outn vcomp whirl_core", " rep outp outn vcomp_core whirl_core")
    top = top.replace(".ends whirl_top", f"vshift vcomp_core vcomp dc {shift_mv / 1000:g}\n.ends whirl_top")
    lines = [*header("clock with the gate line moved", corner, 1, False), *netlist(), top,
             f'.include "{spice.kit_file(STANDARD_CELLS)}"',
             (ROOT / "benches" / "sources.spice").read_text(), (ROOT / "benches" / "clock_load.spice").read_text(),
             "xdut vdd 0 vref trim0 trim1 trim2 trim3 clk whirl_top",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(clk) v(vdd) i(vip) v(xdut.vcomp_core)", "tran 1n 6u",
             "wrdata osc.txt v(clk) v(vdd) i(vip) v(xdut.vcomp_core)", ".endc", ".end"]
    spice.run_in_folder(folder, "osc", lines)
    columns = read_table(folder / "osc.txt", ("time", "v(clk)", "v(vdd)", "i(vip)", "v(xdut.vcomp_core)"))
    settled = columns["time"] > LINE_FROM_S
    return clock_figures(columns).freq_mhz, columns["v(xdut.vcomp_core)"][settled].mean()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff", choices=sorted(POINTS))
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--seed", type=int, default=290001)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    arguments = parser.parse_args()
    runs = RUNS / arguments.corner
    seeds = [arguments.seed + index for index in range(arguments.samples)]

    with ThreadPoolExecutor(arguments.jobs) as pool:
        (nominal, line), (shifted, moved) = pool.map(
            lambda shift: frequency(runs / f"shift_{shift:g}mv", arguments.corner, shift), (0.0, SHIFT_MV))
        slope_pct = (shifted - nominal) / nominal * 100 / ((moved - line) * 1000)

        rows = []
        for name, keep in [("every device", None), *GROUPS]:
            folder = runs / re.sub(r"\W+", "_", name).strip("_")
            values = np.array(list(pool.map(lambda seed: gate_line(folder, arguments.corner, seed, keep), seeds)))
            sigma_mv = values.std(ddof=1) * 1000
            rows.append((name, sigma_mv, abs(sigma_mv * slope_pct)))

    print(f"{arguments.corner}: {nominal:.4f} MHz, {slope_pct:+.3f} % of the clock a mV of the core's gate line, "
          f"{arguments.samples} seeds from {arguments.seed}")
    print("| devices with mismatch | sigma of vcomp (mV) | clock sigma (% of mean) |")
    print("|---|---|---|")
    for name, sigma_mv, share_pct in rows:
        print(f"| {name} | {sigma_mv:.2f} | {share_pct:.2f} |")
    parts = np.array([sigma for name, sigma, share in rows[1:]])
    print(f"root sum of squares of the groups: {np.sqrt((parts ** 2).sum()):.2f} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (*FAILURES, WaveformError) as error:
        print(f"mismatch_shares: {error}", file=sys.stderr)
        sys.exit(1)
