"""Batch runs of ngspice and the values that they print."""

import math
import os
import re
import subprocess
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Settings of the kit's spinit and of the signoff runs, for decks run outside signoff
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# ngspice exits with 0 after many of these, so the log is read as well
ERROR_LINE = re.compile(
    r"^\s*error|\berror\b|fatal|simulation\(s\) aborted|timestep too small|unable to open|"
    r"could not find|undefined parameter|no such command|too (few|many) parameters for subcircuit",
    re.I,
)
VALUE_LINE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def kit_file(relative):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / relative
    if not path.is_file():
        raise SpiceError(f"kit file not found at {path} (set PDK_ROOT)")
    return path


def library_path():
    return kit_file(LIBRARY)


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def check_log(text, deck, log):
    errors = error_lines(text)
    if errors:
        raise SpiceError(f"ngspice reported {errors[0][:160]!r} on {deck}, see {log}")


def run_in_folder(folder, name, lines):
    """spice.run in a folder of its own, made if needed, with the signoff settings in its .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return run(folder, name, lines)


def run(folder, name, lines):
    """Write name.sp into folder, run it there with ngspice -b and return the text of name.log."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=environment)
        except OSError as error:
            raise SpiceError(f"ngspice did not start on {deck} ({error})") from None

    text = log.read_text(errors="replace")
    if done.returncode != 0:
        errors = error_lines(text)
        reported = f" after {errors[0][:160]!r}" if errors else ""
        raise SpiceError(f"ngspice exited with {done.returncode}{reported} on {deck}, see {log}")
    check_log(text, deck, log)
    return text


def printed(text, names, source):
    """Values of the named "name = value" lines of ngspice output, as floats."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match[1].lower()] = match[2]

    result = {}
    for name in names:
        if name.lower() not in values:
            raise SpiceError(f"{name} is missing from {source}")
        try:
            result[name] = float(values[name.lower()])
        except ValueError:
            raise SpiceError(f"{name} = {values[name.lower()]} in {source} is not a number") from None
        if not math.isfinite(result[name]):
            raise SpiceError(f"{name} is not finite in {source}")
    return result
