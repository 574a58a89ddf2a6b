"""Crossing table from the lines that `signoff sim` prints for osc, loop and startup."""

import math
import re
import sys
from pathlib import Path

# A printed line: "osc ss temp=-40.0 vdd=1.62: freq_mhz=8.1, duty_pct=47.2"
LINE = re.compile(r"^(osc|loop|startup|temp) (\S+)((?: \w+=\S+)*): (.+)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
NETLISTS = re.compile(r"^Not a sign-off\. (.+?); runs in ")

# Limits of the rows that the crossings are held to
DUTY = (45.0, 55.0)
DUTY_MARGIN = 1.5
SWING_MIN = 90.0
PHASE_MARGIN_MIN = 45.0
STARTUP = (0.95, 1.05)
TEMP_SPREAD_MAX = 8.0
SUPPLIES = (1.62, 1.98)
NOMINAL_CODE = 8
END_CODES = (0, 15)

EXPECTED = {"osc": 1, "loop": 3, "startup": 2}


class CrossingError(Exception):
    pass


def parse(lines):
    """Figures of each bench run, keyed by (corner, vdd, temp)."""
    runs = {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, where, values = match.groups()
        place = dict(PAIR.match(item).groups() for item in where.split())
        figures = {}
        for item in values.split(", "):
            pair = PAIR.match(item.strip())
            if not pair:
                raise CrossingError(f"line {number}: can't read {item!r}")
            try:
                value = float(pair.group(2))
            except ValueError:
                raise CrossingError(f"line {number}: {item!r} is not a number") from None

            # A failed measure prints nan, which every limit comparison would let through
            if not math.isfinite(value):
                raise CrossingError(f"line {number}: {item!r} is not a finite number")
            figures[pair.group(1)] = value
        if "vdd" not in place or "temp" not in place:
            raise CrossingError(f"line {number}: no vdd or temp in {where!r}")
        if bench == "temp":
            figures["code"] = float(place.get("code", NOMINAL_CODE))
        key = (corner, float(place["vdd"]), float(place["temp"]))
        runs.setdefault(key, {}).setdefault(bench, []).append(figures)
    return runs


def _one(figures, name, where):
    if name not in figures:
        raise CrossingError(f"{where}: no {name}")
    return figures[name]


def table(runs):
    """Rows of the crossing table, with every miss named."""
    runs = {key: benches for key, benches in runs.items() if set(benches) - {"temp"}}
    if not runs:
        raise CrossingError("no crossing runs were read")
    rows = []
    for key in sorted(runs):
        corner, vdd, temp = key
        where = f"{corner} {vdd} V {temp:g} C"
        benches = runs[key]
        for bench, count in EXPECTED.items():
            found = len(benches.get(bench, []))
            if found != count:
                raise CrossingError(f"{where}: {found} {bench} runs where {count} are expected")

        osc = benches["osc"][0]
        freq = _one(osc, "freq_mhz", where)
        duty = _one(osc, "duty_pct", where)
        swing = _one(osc, "swing_pct", where)
        power = _one(osc, "power_uw", where)
        margin = min(_one(run, "pm_deg", where) for run in benches["loop"])
        vds = min(_one(run, "pair_vds_v", where) for run in benches["loop"])
        ratios = [_one(run, "ratio", where) for run in benches["startup"]]
        ratio = max(ratios, key=lambda value: abs(value - 1.0))

        misses = []
        if not DUTY[0] <= duty <= DUTY[1]:
            misses.append("duty")
        elif not DUTY[0] + DUTY_MARGIN <= duty <= DUTY[1] - DUTY_MARGIN:
            misses.append("duty margin")
        if swing < SWING_MIN:
            misses.append("swing")
        if margin < PHASE_MARGIN_MIN:
            misses.append("phase margin")
        if not STARTUP[0] <= ratio <= STARTUP[1]:
            misses.append("start-up")
        rows.append((corner, vdd, temp, freq, duty, swing, power, margin, vds, ratio, misses))
    return rows


def temperature_table(runs, corners):
    """Temperature spread of each corner at both supply ends, at code 8 and at the end codes
    where they ran, with every miss named."""
    spreads = {}
    for (corner, vdd, _), benches in runs.items():
        for figures in benches.get("temp", []):
            key = (corner, vdd, int(figures["code"]))
            if key in spreads:
                raise CrossingError(f"{corner} {vdd} V code {key[2]}: more than one temp run")
            spreads[key] = _one(figures, "spread_pct", f"{corner} {vdd} V code {key[2]}")
    rows = []
    for corner in corners:
        for vdd in SUPPLIES:
            if (corner, vdd, NOMINAL_CODE) not in spreads:
                raise CrossingError(f"{corner} {vdd} V: no temp run at code {NOMINAL_CODE}")
            by_code = {code: spreads.get((corner, vdd, code)) for code in (NOMINAL_CODE, *END_CODES)}
            misses = [f"code {code}" for code, spread in by_code.items() if spread is not None and spread > TEMP_SPREAD_MAX]
            rows.append((corner, vdd, by_code, misses))
    asked = {(corner, vdd) for corner in corners for vdd in SUPPLIES}
    extra = sorted({(corner, vdd) for corner, vdd, _ in spreads} - asked)
    if extra:
        raise CrossingError(f"temp runs at crossings that were not asked for: {extra}")
    return rows


HEADER = """# Crossing runs

The shortest benches of each block ran once at the crossings that the specification's
ranges allow. osc, loop and startup ran at ss, ff, sf and fs, and at two corners that put
the passives against the transistors (ss transistors with low resistance and capacitance,
ff transistors with high), each at 1.62 and 1.98 V and at -40 and 125 C. The slow and cold
case is ss at -40 C, and the fast and hot case at low supply is ff at 125 C and 1.62 V.

Each figure is from the netlists that the run names below the table. Duty is
held to 45 to 55 % with 1.5 points to spare, swing to at least 90 % of vdd, the loop's
phase margin (worst of codes 0, 8 and 15) to at least 45 degrees, and the start-up ratio
(furthest from 1 of the 1 us and 1 ms ramps) to 0.95 to 1.05. Frequency and power are
shown for reference, since their rows hold at typical only and trim takes up the corners.
The second table gives the temperature spread from -40 to 125 C at both ends of the supply,
at code 8 and, where the configuration's rows ask for them, at codes 0 and 15, each held to
8 %.

"""


def netlists(lines):
    """What the run says it simulated, such as 'Schematic of whirl_bias, ...'."""
    found = [match.group(1) for match in map(NETLISTS.match, lines) if match]
    if not found:
        raise CrossingError("the log does not say which netlists ran")
    return found[-1]


def extracted(folder):
    """Cells whose netlist in the run's folder came from a layout, which signoff names without .schematic."""
    if not folder.is_dir():
        raise CrossingError(f"{folder} does not exist")
    return sorted(path.name[:-len(".spice")] for path in folder.glob("*.spice") if not path.name.endswith(".schematic.spice"))


def markdown(rows, command, simulated, layouts=(), temperature_rows=()):
    lines = [
        "| corner | vdd (V) | temp (C) | freq (MHz) | duty (%) | swing (% of vdd) | power (uW) | phase margin (deg) | op-amp pair VDS (V) | start-up ratio | misses |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, vdd, temp, freq, duty, swing, power, margin, vds, ratio, misses in rows:
        lines.append(
            f"| {corner} | {vdd:.2f} | {temp:g} | {freq:.3f} | {duty:.2f} | {swing:.1f} | {power:.1f} "
            f"| {margin:.1f} | {vds:.3f} | {ratio:.4f} | {', '.join(misses) or 'none'} |"
        )
    duties = [row[4] for row in rows]
    lines += [
        "",
        f"{len(rows)} crossings. Duty runs from {min(duties):.2f} to {max(duties):.2f} %. "
        f"The table was written by `{command}`. The run simulated: {simulated}.",
    ]
    if layouts:
        lines[-1] += f" Extracted from the layout: {', '.join(layouts)}."
    if temperature_rows:
        codes = (NOMINAL_CODE, *END_CODES)
        lines += ["", "| corner | vdd (V) | " + " | ".join(f"spread at code {code} (%)" for code in codes) + " | misses |",
                  "|---|---|" + "---|" * len(codes) + "---|"]
        for corner, vdd, by_code, misses in temperature_rows:
            cells = " | ".join("not run" if by_code[code] is None else f"{by_code[code]:.2f}" for code in codes)
            lines.append(f"| {corner} | {vdd:.2f} | {cells} | {', '.join(misses) or 'none'} |")
        nominal = [row[2][NOMINAL_CODE] for row in temperature_rows]
        ends = [row[2][code] for row in temperature_rows for code in END_CODES if row[2][code] is not None]
        lines += ["", f"The temperature spread at code {NOMINAL_CODE} runs from {min(nominal):.2f} to {max(nominal):.2f} %."]
        if ends:
            lines[-1] += f" At codes {END_CODES[0]} and {END_CODES[1]} it runs from {min(ends):.2f} to {max(ends):.2f} %."
    return HEADER + "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 6:
        sys.exit("usage: python3 -m whirl.crossings LOG TEMP_LOG CORNERS OUTPUT NETLIST_FOLDER")
    log, temp_log, output = Path(arguments[1]), Path(arguments[2]), Path(arguments[4])
    corners = [name for name in arguments[3].split(",") if name]
    try:
        lines = log.read_text().splitlines()
        temp_lines = temp_log.read_text().splitlines()
        rows = table(parse(lines))
        temperature_rows = temperature_table(parse(temp_lines), corners)
        simulated = netlists(lines)
        if netlists(temp_lines) != simulated:
            raise CrossingError("the two logs simulated different netlists")
        layouts = extracted(Path(arguments[5]))
    except (OSError, CrossingError) as error:
        sys.exit(f"crossings: {error}")
    output.write_text(markdown(rows, "make crossings", simulated, layouts, temperature_rows))
    misses = sum(1 for row in rows + temperature_rows if row[-1])
    print(f"crossings: {len(rows) + len(temperature_rows)} rows, {misses} with a miss, written to {output}")


if __name__ == "__main__":
    main(sys.argv)
