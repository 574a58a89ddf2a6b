"""Runs of the whole IP, from whirl_top and the osc bench, inside a command bench."""

import os
import re
from pathlib import Path

from whirl import post, spice
from whirl.waveform import clock_figures, read_table

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "whirl_top.spice"
OSC_DECK = ROOT / "benches" / "osc.sp"

# The real supply sits a few mV under the source at most
SUPPLY_TOLERANCE = 0.02

INCLUDE = re.compile(r"^\s*\.inc\w*\s", re.I)
CELL_INCLUDE = re.compile(r"^\s*\.inc\w*\s+[\"']?\S*\bcells/", re.I)
INCLUDE_PATH = re.compile(r"^(\s*\.inc\w*\s+)[\"']?([^\"'\s]+)[\"']?(.*)$", re.I)
PROJECT_ROOT = re.compile(r"\$ROOT\b|\$\{ROOT\}")
END = re.compile(r"^\s*\.end\s*$", re.I)
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.I)


REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")


class WholeError(Exception):
    pass


class SettingsError(Exception):
    def __init__(self, message, status):
        super().__init__(message)
        self.status = status


def command_settings(program, paths=()):
    """The settings that signoff gives a command bench, with its header and netlist checked."""
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        raise SettingsError(f"{program}: {', '.join(missing)} not set; signoff runs this bench", 2)
    settings = {name: os.environ[name] for name in REQUIRED}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise SettingsError(f"{program}: {name} names no file ({settings[name]})", 1)
    for path in paths:
        if not Path(path).is_file():
            raise SettingsError(f"{program}: {path} does not exist", 1)
    return settings


def until_end(lines):
    """Lines before a .end card, since ngspice ignores the rest."""
    kept = []
    for line in lines:
        if END.match(line):
            break
        kept.append(line)
    return kept


def lines_of(path):
    return PROJECT_ROOT.sub(str(ROOT), Path(path).read_text()).splitlines()


def rooted(line, deck):
    """An include of the osc deck with its path made absolute, from the deck's folder or else the project's root.

    ngspice runs in the run folder, where a relative path would find nothing.
    """
    match = INCLUDE_PATH.match(line)
    if not match or Path(match[2]).is_absolute():
        return line
    for folder in (Path(deck).parent, ROOT):
        if (folder / match[2]).is_file():
            return f'{match[1]}"{(folder / match[2]).resolve()}"{match[3]}'
    return line


def deck_lines(title, code, settings, top=TOP, osc_deck=OSC_DECK, temp=None, vdd=None, parameters=None):
    """The osc bench on whirl_top at one code, with the listed cells from the signoff netlist.

    A temperature or supply other than the corner's follows the header, whose own .temp and
    .param vdd it overrides. Other parameters of the deck (whirl_vco's vctrl) follow the code.
    """
    top_lines = [line for line in until_end(lines_of(top)) if not INCLUDE.match(line)]
    osc = [rooted(line, osc_deck) for line in until_end(lines_of(osc_deck)[1:]) if not CELL_INCLUDE.match(line)]
    conditions = []
    if temp is not None:
        conditions.append(f".temp {temp:g}")
    if vdd is not None:
        conditions.append(f".param vdd={vdd:g}")
    return [
        f"* {title}, code {code}, corner {settings['SIGNOFF_CORNER']}, "
        f"{supply_of(settings, vdd):g} V, {temp_of(settings, temp):g} C",
        f'.include "{Path(settings["SIGNOFF_HEADER"]).resolve()}"',
        f'.include "{Path(settings["SIGNOFF_NETLIST"]).resolve()}"',
        *conditions,
        ".control",
        "set num_threads=1",
        ".endc",
        *top_lines,
        *osc,
        f".param code={code}",
        *(f".param {name}={value:g}" for name, value in (parameters or {}).items()),
        ".end",
    ]


def analysis_temperatures(text):
    return {float(match[1]) for match in TEMPERATURE_LINE.finditer(text)}


def frequency(name, kept_name, title, code, settings, top=TOP, osc_deck=OSC_DECK, temp=None, vdd=None):
    """Run the whole IP at one code in SIGNOFF_DIR and return its clock frequency in MHz.

    The deck is name.sp and its waveform is kept as kept_name. temp and vdd default to the corner's.
    """
    return figures(name, kept_name, title, code, settings, top, osc_deck, temp, vdd).freq_mhz


def figures(name, kept_name, title, code, settings, top=TOP, osc_deck=OSC_DECK, temp=None, vdd=None, parameters=None):
    """Run the whole IP at one code in SIGNOFF_DIR and return its clock figures."""
    folder = Path(settings["SIGNOFF_DIR"])
    waveform = folder / post.OSC_FILE
    kept = folder / kept_name
    where = f"code {code}"
    if parameters:
        where += "".join(f", {name} {value:g}" for name, value in parameters.items())
    if temp is not None or vdd is not None:
        where += f" at {supply_of(settings, vdd):g} V and {temp_of(settings, temp):g} C"

    # A waveform left from an earlier run would pass for this one
    waveform.unlink(missing_ok=True)
    kept.unlink(missing_ok=True)

    try:
        text = spice.run(folder, name, deck_lines(title, code, settings, top, osc_deck, temp, vdd, parameters))
    except spice.SpiceError as error:
        raise WholeError(f"{where}: {error}") from None

    # Checks of the run
    log = folder / f"{name}.log"
    if not waveform.is_file():
        raise WholeError(f"{where}: the run wrote no {post.OSC_FILE}, see {log}")
    waveform.rename(kept)

    temperatures = analysis_temperatures(text)
    if temperatures != {temp_of(settings, temp)}:
        found = ", ".join(f"{point:g}" for point in sorted(temperatures)) or "none"
        raise WholeError(f"{where}: the run was analysed at {found} C, not at {temp_of(settings, temp):g} C, see {log}")

    columns = read_table(kept, post.COLUMNS)
    final = columns[post.SUPPLY][-1]
    target = supply_of(settings, vdd)
    if abs(final - target) > SUPPLY_TOLERANCE:
        owner = "the corner's" if vdd is None else "the asked"
        raise WholeError(f"{where}: the supply ends at {final:.4g} V, not at {owner} {target:g} V")
    return clock_figures(columns, post.CLOCK, post.SUPPLY, post.CURRENT, post.TIME)


def supply_of(settings, vdd):
    return float(settings["SIGNOFF_VDD"]) if vdd is None else vdd


def temp_of(settings, temp):
    return float(settings["SIGNOFF_TEMP"]) if temp is None else temp
