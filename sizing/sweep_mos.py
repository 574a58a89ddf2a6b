#!/usr/bin/env python3
# gm/ID tables of the core devices from the kit's models

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICES = ("nfet_01v8", "pfet_01v8")
CORNERS = ("tt", "ss", "ff")
LENGTHS_UM = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)
WIDTH_UM = 10.0
VGS_START = 0.2
VGS_STOP = 1.8
VGS_STEP = 0.01
VDS = 0.9
TEMPERATURE = 27

# Junction geometry of a single finger with 0.29 um contacted diffusion
DIFFUSION_UM = 0.29

QUANTITIES = ("id", "gm", "gds", "vdsat", "vth", "cgg", "cgso", "cgdo", "cgbo")
COLUMNS = ("L_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "vdsat_v",
           "vth_v", "gds_id_per_v", "cgg_ff_per_um2")

SIZING = Path(__file__).resolve().parent
TABLES = SIZING / "tables"


def fail(message):
    sys.exit(f"sweep_mos: {message}")


def library_path():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        fail(f"kit library not found at {library} (set PDK_ROOT)")
    return library


def vector(index, quantity, device):
    return f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]"


def deck(device, corner, library, data_file):
    # The pfet is swept with negative gate and drain voltages, source and bulk at ground
    sign = 1 if device.startswith("n") else -1
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)

    lines = [f"* gm/ID sweep of {device} at {corner}",
             f".lib {library} {corner}",
             f".temp {TEMPERATURE}",
             f"vd d 0 {sign * VDS}",
             f"vg g 0 {sign * VGS_START}"]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"x{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} "
                     f"nf=1 ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")

    saved = [vector(index, quantity, device)
             for index in range(1, len(LENGTHS_UM) + 1) for quantity in QUANTITIES]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saved),
              f"dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}",
              f"wrdata {data_file} " + " ".join(saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(device, corner, library, run_dir):
    stem = f"mos_{device}_{corner}"
    deck_file = run_dir / f"{stem}.sp"
    data_file = run_dir / f"{stem}.dat"
    log_file = run_dir / f"{stem}.log"
    data_file.unlink(missing_ok=True)
    deck_file.write_text(deck(device, corner, library, data_file.name))

    with open(log_file, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = log_file.read_text()
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode} on {deck_file}, see {log_file}")
    for line in log_text.splitlines():
        if line.lower().startswith("error") or "fatal" in line.lower():
            fail(f"ngspice reported '{line.strip()}' on {deck_file}")
    if not data_file.is_file():
        fail(f"no sweep data in {data_file}, see {log_file}")
    return data_file


def table(device, data_file):
    # wrdata writes the sweep voltage first and then one column a saved vector
    data = np.loadtxt(data_file, skiprows=1, ndmin=2)
    points = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    expected_columns = 1 + len(LENGTHS_UM) * len(QUANTITIES)
    if data.shape != (points, expected_columns):
        fail(f"{data_file} holds {data.shape}, expected {(points, expected_columns)}")
    if not np.all(np.isfinite(data)):
        fail(f"{data_file} holds values that are not finite")

    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        block = data[:, 1 + index * len(QUANTITIES):1 + (index + 1) * len(QUANTITIES)]
        values = dict(zip(QUANTITIES, np.abs(block.T)))
        if np.any(values["id"] <= 0):
            fail(f"{device} at L = {length} um has a zero drain current in {data_file}")
        gate_capacitance = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        if np.any(gate_capacitance <= 0):
            fail(f"{device} at L = {length} um has no gate capacitance in {data_file}")

        rows.append(np.column_stack([
            np.full(points, length),
            vgs,
            values["id"] / WIDTH_UM * 1e6,
            values["gm"] / values["id"],
            values["vdsat"],
            values["vth"],
            values["gds"] / values["id"],
            gate_capacitance / (WIDTH_UM * length) * 1e15,
        ]))
    return np.vstack(rows)


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("# generated by sizing/sweep_mos.py; do not edit\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row[0]:g},{row[1]:.3f}," + ",".join(f"{value:.6g}" for value in row[2:]) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Sweep nfet_01v8 and pfet_01v8 into gm/ID tables.")
    parser.add_argument("--run-dir", type=Path, help="folder for decks and raw data (default: a new temporary folder)")
    arguments = parser.parse_args()

    library = library_path()
    run_dir = arguments.run_dir or Path(tempfile.mkdtemp(prefix="sweep_mos_"))
    run_dir.mkdir(parents=True, exist_ok=True)
    TABLES.mkdir(exist_ok=True)

    # Two ngspice processes at most, each on one thread
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        data_files = list(pool.map(lambda job: simulate(*job, library, run_dir), jobs))

    for (device, corner), data_file in zip(jobs, data_files):
        path = TABLES / f"mos_{device}_{corner}.csv"
        write_table(path, table(device, data_file))
        print(f"wrote {path.relative_to(SIZING.parent)}")


if __name__ == "__main__":
    main()
