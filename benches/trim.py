#!/usr/bin/env python3
"""Command bench that searches the load-trim code of the whole circuit at one corner."""

import os
import re
import sys
from pathlib import Path

# The bench runs as a script, so the package at the project's root is not on
# the path by itself.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl import post, spice, trim  # noqa: E402
from whirl.waveform import WaveformError, clock_figures, read_table  # noqa: E402

TOP = Path(os.environ.get("WHIRL_TOP", ROOT / "cells" / "whirl_top.spice"))
OSC_DECK = Path(os.environ.get("WHIRL_OSC_DECK", ROOT / "benches" / "osc.sp"))
REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")

# The real supply sits a few mV under the source at most
SUPPLY_TOLERANCE = 0.02

INCLUDE = re.compile(r"^\s*\.inc\w*\s", re.I)
CELL_INCLUDE = re.compile(r"^\s*\.inc\w*\s+[\"']?\S*\bcells/", re.I)
INCLUDE_PATH = re.compile(r"^(\s*\.inc\w*\s+)[\"']?([^\"'\s]+)[\"']?(.*)$", re.I)
PROJECT_ROOT = re.compile(r"\$ROOT\b|\$\{ROOT\}")
END = re.compile(r"^\s*\.end\s*$", re.I)


class BenchError(Exception):
    pass


def until_end(lines):
    """Lines before a .end card, since ngspice ignores the rest."""
    kept = []
    for line in lines:
        if END.match(line):
            break
        kept.append(line)
    return kept


def lines_of(path):
    return PROJECT_ROOT.sub(str(ROOT), path.read_text()).splitlines()


def rooted(line):
    """An include of the osc deck with its path made absolute, from the deck's folder or else the project's root.

    ngspice runs in the run folder, where a relative path would find nothing.
    """
    match = INCLUDE_PATH.match(line)
    if not match or Path(match[2]).is_absolute():
        return line
    for folder in (OSC_DECK.parent, ROOT):
        if (folder / match[2]).is_file():
            return f'{match[1]}"{(folder / match[2]).resolve()}"{match[3]}'
    return line


def deck_lines(code, settings):
    top = [line for line in until_end(lines_of(TOP)) if not INCLUDE.match(line)]
    osc = [rooted(line) for line in until_end(lines_of(OSC_DECK)[1:]) if not CELL_INCLUDE.match(line)]
    return [
        f"* whirl-clock trim search, code {code}, corner {settings['SIGNOFF_CORNER']}, "
        f"{settings['SIGNOFF_VDD']} V, {settings['SIGNOFF_TEMP']} C",
        f'.include "{Path(settings["SIGNOFF_HEADER"]).resolve()}"',
        f'.include "{Path(settings["SIGNOFF_NETLIST"]).resolve()}"',
        ".control",
        "set num_threads=1",
        ".endc",
        *top,
        *osc,
        f".param code={code}",
        ".end",
    ]


def simulate(code, settings):
    """Run the whole circuit at one code and return its frequency in MHz."""
    folder = Path(settings["SIGNOFF_DIR"])
    name = f"trim_code{code}"
    waveform = folder / post.OSC_FILE
    kept = folder / f"osc_code{code}.txt"

    # A waveform left from an earlier code would pass for this one
    waveform.unlink(missing_ok=True)
    kept.unlink(missing_ok=True)

    try:
        spice.run(folder, name, deck_lines(code, settings))
    except spice.SpiceError as error:
        raise BenchError(f"code {code}: {error}") from None

    # Checks of the run
    log = folder / f"{name}.log"
    if not waveform.is_file():
        raise BenchError(f"code {code}: the run wrote no {post.OSC_FILE}, see {log}")
    waveform.rename(kept)

    columns = read_table(kept, post.COLUMNS)
    final = columns[post.SUPPLY][-1]
    if abs(final - float(settings["SIGNOFF_VDD"])) > SUPPLY_TOLERANCE:
        raise BenchError(f"code {code}: the supply ends at {final:.4g} V, not at the corner's {settings['SIGNOFF_VDD']} V")
    return clock_figures(columns, post.CLOCK, post.SUPPLY, post.CURRENT, post.TIME).freq_mhz


def main():
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        print(f"benches/trim.py: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    settings = {name: os.environ[name] for name in REQUIRED}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            print(f"benches/trim.py: {name} names no file ({settings[name]})", file=sys.stderr)
            return 1
    for path in (TOP, OSC_DECK):
        if not path.is_file():
            print(f"benches/trim.py: {path} does not exist", file=sys.stderr)
            return 1

    try:
        result = trim.search(lambda code: simulate(code, settings))
    except (BenchError, WaveformError, trim.TrimError, OSError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1

    # Record of the search, beside the runs
    record = ["code freq_mhz error_pct"]
    record += [f"{code} {freq:.6g} {trim.signed_error_pct(freq):.4g}" for code, freq in result.tried.items()]
    (Path(settings["SIGNOFF_DIR"]) / "trim_search.txt").write_text("\n".join(record) + "\n")

    print(f"error_pct = {result.error_pct:.6g}")
    print(f"code = {result.code}")
    print(f"untrimmed_pct = {result.untrimmed_pct:.6g}")
    print(f"runs = {result.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
