#!/usr/bin/env python3
# Load resistance and clock frequency of the whole IP at every trim code

import argparse
import hashlib
import math
import re
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

SIZING = Path(__file__).resolve().parent
ROOT = SIZING.parent
TABLES = SIZING / "tables"

# The measurement code lives in the package at the project's root
sys.path.insert(0, str(ROOT))

from whirl import post, spice  # noqa: E402
from whirl.trim import NOMINAL_CODE, TARGET_MHZ, best_code  # noqa: E402
from whirl.waveform import WaveformError, clock_figures, read_table  # noqa: E402

OSC_DECK = ROOT / "benches" / "osc.sp"
CONFIG = ROOT / "signoff" / "whirl.toml"
LOAD_CELL = ROOT / "cells" / "whirl_load.spice"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

VDD = 1.8
TEMPERATURE = 27
SWING = 0.4
CODES = range(16)
BITS = 4
PROCESSES = 2
SEED = 1

# Resistor and capacitor corner of each process corner, as the signoff corners pair them
CORNERS = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}

# The real supply sits a few mV under the source at most
SUPPLY_TOLERANCE = 0.02
PIN_TOLERANCE = 0.05

COLUMNS = ("code", "r_load_ohm", "r_ratio", "freq_mhz", "step_pct")
TRIM_FILE = "trim.txt"
TRIM_PINS = tuple(f"v(trim{bit})" for bit in range(BITS))


INCLUDE = re.compile(r"^(\s*\.inc\w*\s+)[\"']?([^\"'\s]+)[\"']?(.*)$", re.I)
END = re.compile(r"^\s*\.end\s*$", re.I)


class TrimTableError(Exception):
    pass


# A failed ngspice run stops the table like any other check
FAILURES = (TrimTableError, spice.SpiceError)


def library_lines(corner):
    library = spice.library_path()
    rescap = CORNERS[corner]
    if rescap == "typical":
        return [f".lib {library} {corner}"]

    # The library has no section that pairs a process corner with a resistor and
    # capacitor corner, so the process section is copied with those files swapped.
    text = library.read_text().splitlines()
    try:
        start = text.index(f".lib {corner}")
        stop = text.index(f".endl {corner}")
    except ValueError:
        raise TrimTableError(f"{library} has no section {corner}") from None
    swaps = {"parameters_res_nom": f"parameters_res_{rescap}",
             "parameters_cap_nom": f"parameters_cap_{rescap}",
             "res_typical__cap_typical": f"res_{rescap}__cap_{rescap}"}
    lines = []
    for line in text[start + 1:stop]:
        for old, new in swaps.items():
            line = line.replace(old, new)
        match = INCLUDE.match(line)
        if match:
            path = library.parent / match[2]
            if not path.is_file():
                raise TrimTableError(f"section {corner} with {rescap} resistors and capacitors needs {path}, which does not exist")
            line = f"{match[1]}{path}{match[3]}"
        lines.append(line)
    missing = [new for new in swaps.values() if not any(new in line for line in lines)]
    if missing:
        raise TrimTableError(f"section {corner} of {library} did not take {', '.join(missing)}")
    return lines


def spice_options():
    # The signoff runs add these to their option line, and the integration method
    # among them moves the frequency by about 0.2 % at tt.
    try:
        with open(CONFIG, "rb") as handle:
            spice = tomllib.load(handle).get("spice", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimTableError(f"cannot read {CONFIG} ({error})") from None
    other = sorted(set(spice) - {"options"})
    if other:
        raise TrimTableError(f"{CONFIG} sets spice.{', spice.'.join(other)}, which this table does not carry into its decks")
    return spice.get("options", "")


def header(title, corner):
    option = f".option seed={SEED} {spice_options()}".rstrip()
    return [f"* {title}", *library_lines(corner), option, f".temp {TEMPERATURE}", f".param vdd={VDD}"]


def extracted_top(core, folder):
    """A copy of whirl_top that takes the extracted core in place of the schematic one."""
    top = ROOT / "cells" / "whirl_top.spice"
    lines = []
    for line in top.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and Path(match[2]).name == "whirl_core.spice":
            line = f'{match[1]}"{core}"{match[3]}'
        elif match and not Path(match[2]).is_absolute():
            line = f'{match[1]}"{top.parent / match[2]}"{match[3]}'
        lines.append(line)
    if not any(str(core) in line for line in lines):
        raise TrimTableError(f"{top} does not include whirl_core.spice, so the extracted core has no place")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "whirl_top_extracted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# Set by --core
TOP_OVERRIDE = None


def rooted(line):
    # osc.sp names its files from the project's root, and ngspice runs elsewhere
    match = INCLUDE.match(line)
    if not match or Path(match[2]).is_absolute():
        return line
    path = ROOT / match[2]
    if TOP_OVERRIDE and path == ROOT / "cells" / "whirl_top.spice":
        return f'{match[1]}"{TOP_OVERRIDE}"{match[3]}'
    if not path.is_file():
        raise TrimTableError(f"{OSC_DECK} includes {match[2]}, which is not in {ROOT}")
    return f'{match[1]}"{path}"{match[3]}'


def osc_deck(code, corner):
    if not OSC_DECK.is_file():
        raise TrimTableError(f"{OSC_DECK} does not exist")
    body = []
    for line in OSC_DECK.read_text().splitlines()[1:]:
        if END.match(line):
            break
        body.append(rooted(line))

    # The trim pins are saved as well, to show that the code reached the circuit
    saves = [index for index, line in enumerate(body) if line.strip().lower().startswith("save ")]
    writes = [index for index, line in enumerate(body) if line.strip().lower().startswith(f"wrdata {post.OSC_FILE}")]
    if len(saves) != 1 or len(writes) != 1:
        raise TrimTableError(f"{OSC_DECK} should have one save line and one wrdata {post.OSC_FILE} line")
    body.insert(writes[0] + 1, f"wrdata {TRIM_FILE} {' '.join(TRIM_PINS)}")
    body.insert(saves[0] + 1, f"save {' '.join(TRIM_PINS)}")

    title = f"whirl-clock trim step table, code {code}, corner {corner}, {VDD} V, {TEMPERATURE} C"
    return [*header(title, corner), f'.include "{spice.kit_file(STANDARD_CELLS)}"', *body, f".param code={code}", ".end"]


def load_deck(corner):
    # Each load's output is held 0.4 V below vdd, where the replica loop holds its own load at every code.
    # The compensating device's gate sits on vdd, so the table gives the trimmed resistor alone.
    lines = header(f"whirl_load resistance at every trim code, corner {corner}", corner)
    lines += [f'.include "{LOAD_CELL}"', f"vdd vdd 0 {VDD:g}", f"vhigh high 0 {VDD:g}", f"vheld held 0 {VDD - SWING:g}"]
    for code in CODES:
        pins = " ".join("0" if code >> bit & 1 else "high" for bit in range(BITS))
        lines += [f"xload{code} vdd out{code} {pins} 0 high whirl_load", f"vsense{code} out{code} held 0"]
    lines += [".control", "set num_threads=1", "op"] + [f"print i(vsense{code})" for code in CODES] + [".endc", ".end"]
    return lines


def run_deck(name, lines, folder):
    return spice.run_in_folder(folder, name, lines)


def load_resistances(corner, run_dir):
    folder = run_dir / "load"
    names = [f"i(vsense{code})" for code in CODES]
    currents = spice.printed(run_deck("load", load_deck(corner), folder), names, folder / "load.log")
    resistances = {}
    for code in CODES:
        current = currents[f"i(vsense{code})"]
        if current <= 0:
            raise TrimTableError(f"the load at code {code} carries {current:.4g} A from vdd, see {folder / 'load.log'}")
        resistances[code] = SWING / current
    return resistances


def frequency(code, corner, run_dir):
    folder = run_dir / f"code{code:02d}"
    waveform = folder / post.OSC_FILE
    pins = folder / TRIM_FILE

    # A waveform left from an earlier run would pass for this one
    waveform.unlink(missing_ok=True)
    pins.unlink(missing_ok=True)
    run_deck("osc", osc_deck(code, corner), folder)

    try:
        columns = read_table(waveform, post.COLUMNS)
        levels = read_table(pins, TRIM_PINS)
        figures = clock_figures(columns, post.CLOCK, post.SUPPLY, post.CURRENT, post.TIME)
    except WaveformError as error:
        raise TrimTableError(f"code {code}: {error}") from None

    # Checks of the run
    final = columns[post.SUPPLY][-1]
    if abs(final - VDD) > SUPPLY_TOLERANCE:
        raise TrimTableError(f"code {code}: the supply ends at {final:.4g} V, not at {VDD} V")
    for bit, pin in enumerate(TRIM_PINS):
        wanted = VDD * (code >> bit & 1)
        if abs(levels[pin][-1] - wanted) > PIN_TOLERANCE:
            raise TrimTableError(f"code {code}: {pin} ends at {levels[pin][-1]:.4g} V where the code puts {wanted:g} V")
    if not math.isfinite(figures.freq_mhz) or figures.freq_mhz <= 0:
        raise TrimTableError(f"code {code}: the frequency is {figures.freq_mhz}")
    return float(figures.freq_mhz)


def frequencies(corner, run_dir):
    results = {}
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {pool.submit(frequency, code, corner, run_dir): code for code in CODES}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
        except FAILURES:
            for future in futures:
                future.cancel()
            raise
    missing = [code for code in CODES if code not in results]
    if missing:
        raise TrimTableError(f"no frequency for codes {', '.join(map(str, missing))}")
    return results


def table_rows(resistances, freqs):
    rows = []
    for code in CODES:
        step = "" if code == CODES[0] else f"{(freqs[code] / freqs[code - 1] - 1) * 100:.4f}"
        rows.append({"code": code,
                     "r_load_ohm": f"{resistances[code]:.1f}",
                     "r_ratio": f"{resistances[code] / resistances[NOMINAL_CODE]:.5f}",
                     "freq_mhz": f"{freqs[code]:.5f}",
                     "step_pct": step})
    return rows


def write_table(path, rows):
    path.parent.mkdir(exist_ok=True)
    lines = ["# generated by sizing/trim_table.py; do not edit", ",".join(COLUMNS)]
    lines += [",".join(str(row[column]) for column in COLUMNS) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def summary(corner, resistances, freqs):
    ratios = np.array([resistances[code] / resistances[NOMINAL_CODE] for code in CODES])
    steps = {code: (freqs[code] / freqs[code - 1] - 1) * 100 for code in CODES[1:]}
    smallest = min(steps, key=steps.get)
    largest = max(steps, key=steps.get)
    best = best_code(freqs)
    error = (freqs[best] - TARGET_MHZ) / TARGET_MHZ * 100

    print(f"corner {corner}, {VDD} V, {TEMPERATURE} C")
    print(f"R_L from {resistances[CODES[-1]]:.1f} ohm at code {CODES[-1]} to {resistances[CODES[0]]:.1f} ohm at code {CODES[0]}, "
          f"{ratios.min():.4f} to {ratios.max():.4f} of code {NOMINAL_CODE}")
    print(f"frequency {freqs[CODES[0]]:.4f} MHz at code {CODES[0]}, {freqs[NOMINAL_CODE]:.4f} MHz at code {NOMINAL_CODE}, "
          f"{freqs[CODES[-1]]:.4f} MHz at code {CODES[-1]}")
    print(f"smallest step {steps[smallest]:.3f} % from code {smallest - 1} to {smallest}, "
          f"largest {steps[largest]:.3f} % from code {largest - 1} to {largest}")
    reversals = [code for code, step in steps.items() if step <= 0]
    if reversals:
        print("reversals: " + ", ".join(f"code {code - 1} to {code} ({steps[code]:.3f} %)" for code in reversals))
    else:
        print("no reversals")
    print(f"nearest {TARGET_MHZ} MHz: code {best}, {freqs[best]:.4f} MHz, {error:+.3f} %")


# Files outside the project that the decks read
PROJECT_EXTRA = []


def project_files():
    return sorted([*ROOT.glob("cells/*.spice"), *ROOT.glob("benches/*.spice"), OSC_DECK, CONFIG, *PROJECT_EXTRA])


def fingerprints():
    return {path: hashlib.sha256(path.read_bytes()).hexdigest() for path in project_files() if path.is_file()}


def main():
    parser = argparse.ArgumentParser(description="Load resistance and whole-circuit frequency at every trim code.")
    parser.add_argument("--run-dir", type=Path, help="folder for decks, logs and waveforms (default: a new temporary folder)")
    parser.add_argument("--corner", choices=tuple(CORNERS), default="tt", help="process corner (default: tt)")
    parser.add_argument("--core", type=Path, help="extracted whirl_core netlist to simulate in place of the schematic core")
    arguments = parser.parse_args()
    corner = arguments.corner
    run_dir = (arguments.run_dir or Path(tempfile.mkdtemp(prefix="trim_table_"))).resolve() / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    global TOP_OVERRIDE
    suffix = ""
    if arguments.core:
        core = arguments.core.resolve()
        if not core.is_file():
            print(f"trim_table: {core} does not exist", file=sys.stderr)
            return 1
        try:
            TOP_OVERRIDE = extracted_top(core, run_dir)
        except TrimTableError as error:
            print(f"trim_table: {error}", file=sys.stderr)
            return 1
        PROJECT_EXTRA.append(core)
        suffix = "_extracted"

    # The decks read the cells while they run, so an edit of the work tree
    # during the runs would mix two circuits in one table.
    before = fingerprints()
    try:
        resistances = load_resistances(corner, run_dir)
        freqs = frequencies(corner, run_dir)
        after = fingerprints()
        changed = sorted(str(path.relative_to(ROOT)) for path in set(before) | set(after) if before.get(path) != after.get(path))
        if changed:
            raise TrimTableError(f"{', '.join(changed)} changed during the runs, so no table was written")
    except FAILURES as error:
        print(f"trim_table: {error}", file=sys.stderr)
        return 1

    table = TABLES / f"trim_steps_{corner}{suffix}.csv"
    write_table(table, table_rows(resistances, freqs))
    print(f"wrote {table.relative_to(ROOT)} from the runs in {run_dir}")
    for row in table_rows(resistances, freqs):
        print(f"{row['code']:>4} {row['r_load_ohm']:>9} ohm {row['r_ratio']:>8} {row['freq_mhz']:>9} MHz {row['step_pct']:>8}")
    summary(corner, resistances, freqs)
    print(f"took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
