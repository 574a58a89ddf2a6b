"""Writes the result tables of the README and the datasheet from the sign-off runs in build/signoff, or checks them.

`make readme` writes the tables between their markers. `make check` runs this with --check
after the sign-off runs, and fails when a table differs from what those runs give.
"""

import csv
import difflib
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
RUNS = ROOT / "build" / "signoff"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

BEGIN = re.compile(r"^<!-- table (\w+), written by doc/figures\.py from build/signoff -->$")
END = "<!-- end of table -->"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s+=\s+(\S+)\s*$")


class FigureError(Exception):
    pass


def report(config):
    path = RUNS / config / "report.json"
    if not path.is_file():
        raise FigureError(f"{path} is missing; run `signoff run signoff/{config}.toml` first")
    return json.loads(path.read_text())


def figure(config, name):
    figures = report(config)["figures"]
    if name not in figures:
        raise FigureError(f"the run of {config} has no figure {name}")
    return float(figures[name])


def row_values(config, row):
    """The values of one row, by the run's 'where' text."""
    path = RUNS / config / "spec" / "values.csv"
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    with path.open() as handle:
        found = {line["where"]: float(line["value"]) for line in csv.DictReader(handle) if line["row"] == row}
    if not found:
        raise FigureError(f"{path} has no values of the row {row}")
    return found


def at(config, row, corner, extra=""):
    """The value of a row at one corner, where the run's text is the corner and the extra parameters."""
    values = row_values(config, row)
    wanted = f"{corner} {extra}".strip()
    if wanted not in values:
        raise FigureError(f"the row {row} of {config} has no value at '{wanted}'")
    return values[wanted]


def worst(config, row, corner, pick=min):
    """The worst of a row's values among the runs at one corner."""
    values = [value for where, value in row_values(config, row).items() if where.split()[0] == corner]
    if not values:
        raise FigureError(f"the row {row} of {config} has no value at {corner}")
    return pick(values)


def printed(config, bench, run, name):
    """A figure that a bench printed in one run folder, from its post or command log."""
    folder = RUNS / config / "spec" / bench / run
    for log in ("post.log", "command.log", "run.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text().splitlines():
                match = FIGURE_LINE.match(line)
                if match and match[1] == name:
                    return float(match[2])
    raise FigureError(f"no run of {bench} in {folder} printed {name}")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def per_corner(label, limit, value, digits):
    return [label, limit, *(f"{value(corner):.{digits}f}" for corner in CORNERS)]


def whirl():
    farthest = lambda values: max(values, key=lambda value: abs(value - 1))  # noqa: E731
    rows = [
        per_corner("frequency at code 8 (MHz)", "10.13 to 10.75 at tt", lambda c: printed("whirl", "osc", c, "freq_mhz"), 3),
        ["supply spread, -40 C / 125 C (%)", "at most 2",
         *(f"{at('whirl', 'supply_spread', c, 'temp=-40 vdd=1.8'):.2f} / {at('whirl', 'supply_spread', c, 'temp=125 vdd=1.8'):.2f}" for c in CORNERS)],
        per_corner("temperature spread at code 8 (%)", "at most 20 (stretch 8)", lambda c: at("whirl", "temp_spread", c, "temp=27 vdd=1.8"), 2),
        ["temperature spread at code 0 / 15 (%)", "project row, at most 8",
         *(f"{at('whirl', 'temp_spread_codes', c, 'code=0 temp=27 vdd=1.8'):.2f} / {at('whirl', 'temp_spread_codes', c, 'code=15 temp=27 vdd=1.8'):.2f}" for c in CORNERS)],
        ["error after trim (%) and code", "at most 2",
         *(f"{at('whirl', 'trimmed_error', c, 'temp=27 vdd=1.8'):.2f} at {printed('whirl', 'trim', f'{c}_temp_27_vdd_1.8', 'code'):.0f}" for c in CORNERS)],
        per_corner("duty cycle (%)", "45 to 55", lambda c: at("whirl", "duty", c), 1),
        per_corner("output swing (% of vdd)", "at least 90", lambda c: at("whirl", "output_swing", c), 1),
        per_corner("supply power (uW)", "at most 350 at tt", lambda c: printed("whirl", "osc", c, "power_uw"), 1),
        per_corner("loop phase margin, worst of codes 0, 8, 15 (deg)", "at least 45", lambda c: worst("whirl", "loop_phase_margin", c), 1),
        ["bias start-up ratio, 1 us and 1 ms ramps", "0.95 to 1.05",
         *(f"{worst('whirl', 'bias_startup', c, farthest):.4f}" for c in CORNERS)],
        per_corner("model against the circuit (%)", "at most 2", lambda c: at("whirl", "model_agreement", c), 2),
        per_corner("model at -40 and 125 C and codes 0 and 15, worst (%)", "project row, at most 2", lambda c: at("whirl", "model_temperature", c), 2),
        per_corner("period-jitter estimate (ps)", "none, an estimate", lambda c: printed("whirl", "model", c, "jitter_estimate_ps"), 1),
        per_corner("shortest period after start-up over settled", "project row, at least 0.9", lambda c: at("whirl", "wake_first_period", c), 4),
    ]
    sigma = figure("whirl", "spec.mismatch_sigma") * 100
    duty = row_values("whirl", "duty_mismatch").values()
    rows += [
        ["frequency sigma over mean, 30 mismatch samples (%)", "at most 1 at tt", f"{sigma:.2f}", "", "", "", ""],
        ["duty cycle over the same samples (%)", "project row, 45 to 55", f"{min(duty):.2f} to {max(duty):.2f}", "", "", "", ""],
        ["frequency at 125 C, code 8 (MHz)", "project row, 10.13 to 10.75", f"{figure('whirl', 'spec.freq_hot'):.3f}", "", "", "", ""],
    ]
    return table(["figure", "specification", *CORNERS], rows)


def drawn():
    area = lambda cell, config: f"{figure(config, f'{cell}.area_um2'):.0f} um2"  # noqa: E731
    wiring = lambda cell, config: f"{figure(config, f'{cell}.wiring_fF'):.1f} fF"  # noqa: E731
    duty = row_values("conv", "duty_drawn").values()
    rows = [
        ["whirl_top, area", area("whirl_top", "top"), "`signoff run signoff/top.toml`"],
        ["whirl_top, wiring capacitance", wiring("whirl_top", "top"), "`signoff run signoff/top.toml`"],
        ["whirl_top, frequency at code 8 and tt, extracted with its wiring (freq_typ_drawn)", f"{figure('top', 'spec.freq_typ_drawn'):.4f} MHz", "`signoff run signoff/top.toml`"],
        ["whirl_top, vbn and vtail wiring (at most 50 fF)", f"{figure('top', 'spec.vbn_wiring'):.2f} and {figure('top', 'spec.vtail_wiring'):.2f} fF", "`signoff run signoff/top.toml`"],
        ["whirl_core, area and wiring", f"{area('whirl_core', 'core')}, {wiring('whirl_core', 'core')}", "`signoff run signoff/core.toml`"],
        ["whirl_core, frequency at code 8 and tt, the other blocks as schematics (freq_typ)", f"{figure('core', 'spec.freq_typ'):.4f} MHz", "`signoff run signoff/core.toml`"],
        ["whirl_bias, area and wiring, start-up ratio nearest the limits", f"{area('whirl_bias', 'bias')}, {wiring('whirl_bias', 'bias')}, {figure('bias', 'spec.bias_startup_drawn'):.4f}", "`signoff run signoff/bias.toml`"],
        ["whirl_opamp, area and wiring, worst loop phase margin", f"{area('whirl_opamp', 'opamp')}, {wiring('whirl_opamp', 'opamp')}, {figure('opamp', 'spec.loop_phase_margin_drawn'):.1f} deg", "`signoff run signoff/opamp.toml`"],
        ["whirl_conv, area and wiring, duty cycle, input capacitance of inp and inn", f"{area('whirl_conv', 'conv')}, {wiring('whirl_conv', 'conv')}, {min(duty):.2f} to {max(duty):.2f} %, {figure('conv', 'spec.input_capacitance'):.2f} and {figure('conv', 'spec.input_capacitance_n'):.2f} fF", "`signoff run signoff/conv.toml`"],
        ["whirl_tempco, area and wiring, temperature spread at tt", f"{area('whirl_tempco', 'tempco')}, {wiring('whirl_tempco', 'tempco')}, {figure('tempco', 'spec.temp_spread_drawn'):.2f} %", "`signoff run signoff/tempco.toml`"],
    ]
    return table(["drawn", "figure", "run"], rows)


def vco():
    rows = [
        per_corner("trim code that the variant's search picks", "none", lambda c: printed("vco", "reach", c, "code"), 0),
        per_corner("frequency with vctrl at 0.2 V, the corner's code (MHz)", "10.44 MHz 5 % above it", lambda c: printed("vco", "reach", c, "freq_low_mhz"), 3),
        per_corner("frequency with vctrl at 0.8 V, the corner's code (MHz)", "10.44 MHz 5 % below it", lambda c: printed("vco", "reach", c, "freq_top_mhz"), 3),
        per_corner("frequency with vctrl at vdd (MHz)", "at most 13.6", lambda c: at("vco", "freq_rail", c), 3),
        ["duty cycle at 0.2 V / 0.8 V (%)", "45 to 55",
         *(f"{at('vco', 'duty_low', c):.1f} / {at('vco', 'duty_top', c):.1f}" for c in CORNERS)],
        per_corner("supply spread at 0.8 V (%)", "at most 2", lambda c: at("vco", "supply_spread_top", c), 2),
        per_corner("replica loop phase margin, worst end (deg)", "at least 45", lambda c: worst("vco", "loop_phase_margin", c), 1),
        per_corner("servo phase margin, worst end (deg)", "at least 45", lambda c: worst("vco", "servo_phase_margin", c), 1),
        per_corner("gate line at 0.8 V and code 15 (V)", "at least 0.15", lambda c: at("vco", "servo_headroom", c, "code=15 vctrl=0.8"), 3),
        per_corner("shortest period after start-up over settled, worst end", "at least 0.9", lambda c: worst("vco", "wake_first_period", c), 3),
        per_corner("current into vctrl (nA)", "under 1", lambda c: at("vco", "input_current", c), 3),
    ]
    sweep = lambda name: printed("vco", "sweep", "tt", name)  # noqa: E731
    rows += [
        ["range at code 8 (MHz)", "8.35 to 12.53 inside it", f"{at('vco', 'range_low', 'tt', 'vctrl=0.2'):.3f} to {at('vco', 'range_top', 'tt', 'vctrl=0.8'):.3f}", "", "", "", ""],
        ["ring swing at 0.2 V / 0.8 V, code 8 (mV)", "project row", f"{at('vco', 'ring_swing', 'tt', 'vctrl=0.2'):.0f} / {at('vco', 'ring_swing', 'tt', 'vctrl=0.8'):.0f}", "", "", "", ""],
        ["gain, smallest of the sweep (MHz/V), and largest over smallest", "monotonic, ratio at most 2", f"{sweep('smallest_gain_mhz_per_v'):.2f}, ratio {figure('vco', 'spec.gain_ratio'):.2f}", "", "", "", ""],
        ["vctrl of 10.44 MHz at code 8 (V), power there (uW)", "power at most 350", f"{sweep('target_vctrl_v'):.3f}, {figure('vco', 'spec.power_target'):.1f}", "", "", "", ""],
        ["period error 1 us after a 50 mV step (%)", "at most 1", f"{figure('vco', 'spec.control_settling'):.3f}", "", "", "", ""],
    ]
    return table(["figure", "plan", *CORNERS], rows)


def span(config, row, extra="", digits=2):
    """Minimum and maximum of a row over the corners, each with its corner, at the given parameters."""
    values = {where.split()[0]: value for where, value in row_values(config, row).items()
              if " ".join(where.split()[1:]) == extra}
    if not values:
        raise FigureError(f"the row {row} of {config} has no value at '{extra}'")
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return f"{values[low]:.{digits}f} ({low})", f"{values[high]:.{digits}f} ({high})"


def status(config, row):
    """met or missed, from the run's spec check."""
    spec = dict(report(config)["checks"]).get("spec", {})
    found = [item["status"] == "pass" for item in spec.get("items", []) if item["name"] == row]

    # A stretch row gates nothing and stands in the check's notes
    found += [note.startswith(f"stretch row {row}, met") for note in spec.get("notes", []) if note.startswith(f"stretch row {row},")]
    if not found:
        raise FigureError(f"the run of {config} has no spec item {row}")
    return "met" if found[0] else "missed"


def datasheet_results():
    def spread(label, limit, row, extra, digits=2):
        low, high = span("whirl", row, extra, digits)
        return [label, limit, low, f"{at('whirl', row, 'tt', extra):.{digits}f}", high, status("whirl", row)]

    def single(label, limit, row, value, digits):
        return [label, limit, "", f"{value:.{digits}f}", "", status("whirl", row)]

    duty = row_values("whirl", "duty_mismatch").values()
    rows = [
        single("frequency at code 8 (MHz)", "10.13 to 10.75 at tt", "freq_typ", at("whirl", "freq_typ", "tt"), 3),
        spread("supply spread at -40 C (%)", "at most 2", "supply_spread", "temp=-40 vdd=1.8"),
        spread("supply spread at 125 C (%)", "at most 2", "supply_spread", "temp=125 vdd=1.8"),
        spread("temperature spread (%)", "at most 20", "temp_spread", "temp=27 vdd=1.8"),
        [*spread("temperature spread, stretch (%)", "at most 8", "temp_spread", "temp=27 vdd=1.8")[:5], status("whirl", "temp_spread_stretch")],
        spread("temperature spread at code 0 (%)", "at most 8, project row", "temp_spread_codes", "code=0 temp=27 vdd=1.8"),
        spread("temperature spread at code 15 (%)", "at most 8, project row", "temp_spread_codes", "code=15 temp=27 vdd=1.8"),
        spread("error after trim at 1.8 V, 27 C (%)", "at most 2", "trimmed_error", "temp=27 vdd=1.8"),
        single("frequency sigma over mean, 30 samples", "at most 0.01 at tt", "mismatch_sigma", figure("whirl", "spec.mismatch_sigma"), 4),
        spread("duty cycle (%)", "45 to 55", "duty", ""),
        ["duty cycle over 30 samples at tt (%)", "45 to 55, project row", f"{min(duty):.2f}", "", f"{max(duty):.2f}", status("whirl", "duty_mismatch")],
        single("supply power (uW)", "at most 350 at tt", "power_typ", at("whirl", "power_typ", "tt"), 1),
        single("frequency at 125 C, code 8, 1.8 V (MHz)", "10.13 to 10.75 at tt, project row", "freq_hot", figure("whirl", "spec.freq_hot"), 3),
        spread("output swing (% of vdd)", "at least 90", "output_swing", ""),
        spread("loop phase margin, code 0 (deg)", "at least 45", "loop_phase_margin", "code=0", 1),
        spread("loop phase margin, code 8 (deg)", "at least 45", "loop_phase_margin", "code=8", 1),
        spread("loop phase margin, code 15 (deg)", "at least 45", "loop_phase_margin", "code=15", 1),
        spread("bias start-up ratio, 1 us ramp", "0.95 to 1.05", "bias_startup", "ramp_us=1", 4),
        spread("bias start-up ratio, 1 ms ramp", "0.95 to 1.05", "bias_startup", "ramp_us=1000", 4),
        spread("model against the circuit (%)", "at most 2", "model_agreement", ""),
        spread("model at -40 and 125 C and codes 0 and 15, worst (%)", "at most 2, project row", "model_temperature", ""),
        spread("shortest period after start-up over settled", "at least 0.9, project row", "wake_first_period", "", 4),
    ]
    return table(["row", "specification", "minimum", "typical (tt)", "maximum", "status"], rows)


def datasheet_corners():
    rows = [[corner,
             f"{printed('whirl', 'osc', corner, 'freq_mhz'):.3f}",
             f"{printed('whirl', 'osc', corner, 'power_uw'):.1f}",
             f"{printed('whirl', 'trim', f'{corner}_temp_27_vdd_1.8', 'untrimmed_pct'):+.2f}",
             f"{printed('whirl', 'trim', f'{corner}_temp_27_vdd_1.8', 'code'):.0f}"] for corner in CORNERS]
    return table(["corner", "frequency at code 8 (MHz)", "power (uW)", "untrimmed (%)", "trim code"], rows)


TABLES = {"whirl": whirl, "drawn": drawn, "vco": vco}
DATASHEET_TABLES = {"results": datasheet_results, "corners": datasheet_corners}


def rewrite(text, tables=None):
    """The text with every marked table written anew."""
    tables = TABLES if tables is None else tables
    lines, out, index = text.splitlines(), [], 0
    seen = set()
    while index < len(lines):
        out.append(lines[index])
        match = BEGIN.match(lines[index])
        index += 1
        if not match:
            continue
        name = match[1]
        if name not in tables:
            raise FigureError(f"a table '{name}' is marked that this script does not write")
        try:
            stop = lines.index(END, index)
        except ValueError:
            raise FigureError(f"the table '{name}' has no end marker") from None
        out += tables[name]()
        out.append(END)
        seen.add(name)
        index = stop + 1
    missing = sorted(set(tables) - seen)
    if missing:
        raise FigureError(f"no marker of the tables {', '.join(missing)}")
    return "\n".join(out) + "\n"


def main(arguments):
    check = arguments == ["--check"]
    if arguments not in ([], ["--check"]):
        print("usage: python3 doc/figures.py [--check]", file=sys.stderr)
        return 2
    differ = False
    for path, tables in ((README, TABLES), (DATASHEET, DATASHEET_TABLES)):
        text = path.read_text()
        try:
            written = rewrite(text, tables)
        except FigureError as error:
            print(f"doc/figures.py: {path.name}: {error}", file=sys.stderr)
            return 1
        if not check:
            path.write_text(written)
        elif written != text:
            name = str(path.relative_to(ROOT))
            print("\n".join(difflib.unified_diff(text.splitlines(), written.splitlines(), name, "from build/signoff", lineterm="")))
            differ = True
    if differ:
        print("doc/figures.py: the tables differ from the sign-off runs", file=sys.stderr)
        return 1
    if check:
        print("README and datasheet tables agree with the sign-off runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
