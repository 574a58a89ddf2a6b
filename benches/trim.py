#!/usr/bin/env python3
"""Command bench that searches the load-trim code of the whole circuit at one corner."""

import os
import sys
from pathlib import Path

# The bench runs as a script, so the package at the project's root is not on
# the path by itself.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl import trim, whole  # noqa: E402
from whirl.waveform import WaveformError  # noqa: E402

TOP = Path(os.environ.get("WHIRL_TOP", ROOT / "cells" / "whirl_top.spice"))
OSC_DECK = Path(os.environ.get("WHIRL_OSC_DECK", ROOT / "benches" / "osc.sp"))


def simulate(code, settings):
    """Run the whole circuit at one code and return its frequency in MHz."""
    return whole.frequency(f"trim_code{code}", f"osc_code{code}.txt", "whirl-clock trim search", code, settings, TOP, OSC_DECK)


def main():
    try:
        settings = whole.command_settings("benches/trim.py", (TOP, OSC_DECK))
    except whole.SettingsError as error:
        print(error, file=sys.stderr)
        return error.status

    try:
        result = trim.search(lambda code: simulate(code, settings))
    except (whole.WholeError, WaveformError, trim.TrimError, OSError) as error:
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
