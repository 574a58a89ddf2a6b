#!/usr/bin/env python3
"""Command bench: whirl_vco's trim search at one corner, then its range there with that code."""

import sys
from pathlib import Path

# The bench runs as a script, so the package at the project's root is not on
# the path by itself.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl import trim, vco, whole  # noqa: E402
from whirl.post import SUPPLY_REFERENCE  # noqa: E402
from whirl.waveform import WaveformError, spread_pct  # noqa: E402

TOP = ROOT / "cells" / "whirl_vco.spice"
DECK = ROOT / "benches" / "vco_osc.sp"
TITLE = "whirl-clock vco reach"

# The code is chosen once per die, at 1.8 V and 27 C, with vctrl in the middle of its range.
# The search walks from the code that the usual step predicts, which saves CI two to four
# whole-IP runs a corner against the bisection of whirl_top's trim bench.
TRIM_STEP_PCT = 5.0
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
SUPPLIES = (1.62, 1.8, 1.98)


def main():
    try:
        settings = whole.command_settings("benches/vco_reach.py", (TOP, DECK))
    except whole.SettingsError as error:
        print(error, file=sys.stderr)
        return error.status
    vdd = float(settings["SIGNOFF_VDD"])

    def run(name, code, vctrl, supply=None, temp=None):
        return whole.figures(name, f"{name}.txt", TITLE, code, settings, TOP, DECK, temp, supply, {"vctrl": vctrl})

    try:
        # Trim search
        result = trim.walk(lambda code: run(f"search_code{code}", code, vco.MIDDLE, SEARCH_VDD, SEARCH_TEMP).freq_mhz, TRIM_STEP_PCT)
        code = result.code

        # Range at the corner's own supply and temperature
        low = run("low", code, vco.LOW)
        top = run("top", code, vco.TOP)
        rail = run("rail", code, vdd)

        # Supply at the top of the range
        tops = {}
        for supply in SUPPLIES:
            tops[supply] = top.freq_mhz if abs(supply - vdd) < 1e-6 else run(f"top_{supply:g}v", code, vco.TOP, supply).freq_mhz
    except (whole.WholeError, WaveformError, trim.TrimError, OSError) as error:
        print(f"vco reach failed: {error}", file=sys.stderr)
        return 1

    spare_low, spare_high = vco.spare_pct(low.freq_mhz, top.freq_mhz)
    print(f"code = {code}")
    print(f"search_error_pct = {result.error_pct:.6g}")
    print(f"freq_low_mhz = {low.freq_mhz:.6g}")
    print(f"freq_top_mhz = {top.freq_mhz:.6g}")
    print(f"freq_rail_mhz = {rail.freq_mhz:.6g}")
    print(f"spare_low_pct = {spare_low:.6g}")
    print(f"spare_top_pct = {spare_high:.6g}")
    print(f"duty_low_pct = {low.duty_pct:.6g}")
    print(f"duty_top_pct = {top.duty_pct:.6g}")
    print(f"supply_spread_top_pct = {spread_pct(tops, SUPPLY_REFERENCE):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
