#!/usr/bin/env python3
"""Command bench: whirl_vco's tuning sweep at code 8, and its power at the vctrl of 10.44 MHz."""

import sys
from pathlib import Path

# The bench runs as a script, so the package at the project's root is not on
# the path by itself.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl import trim, vco, whole  # noqa: E402
from whirl.waveform import WaveformError  # noqa: E402

TOP = ROOT / "cells" / "whirl_vco.spice"
DECK = ROOT / "benches" / "vco_osc.sp"
TITLE = "whirl-clock vco sweep"
POINTS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)

# The interpolated vctrl must land this near the target, or the power is not that of 10.44 MHz
LANDING_TOLERANCE_PCT = 1.0


def main():
    try:
        settings = whole.command_settings("benches/vco_sweep.py", (TOP, DECK))
    except whole.SettingsError as error:
        print(error, file=sys.stderr)
        return error.status

    def run(name, vctrl):
        return whole.figures(name, f"{name}.txt", TITLE, trim.NOMINAL_CODE, settings, TOP, DECK, parameters={"vctrl": vctrl})

    try:
        sweep = {volts: run(f"sweep_{volts:g}v", volts).freq_mhz for volts in POINTS}
        slopes = vco.gains(sweep)
        record = ["vctrl_v freq_mhz"] + [f"{volts:g} {freq:.6g}" for volts, freq in sweep.items()]
        (Path(settings["SIGNOFF_DIR"]) / "sweep.txt").write_text("\n".join(record) + "\n")

        # Power at the target
        control = vco.control_for(sweep)
        landed = run("target", control)
    except (whole.WholeError, WaveformError, OSError) as error:
        print(f"vco sweep failed: {error}", file=sys.stderr)
        return 1
    landing_pct = (landed.freq_mhz - trim.TARGET_MHZ) / trim.TARGET_MHZ * 100
    if abs(landing_pct) > LANDING_TOLERANCE_PCT:
        print(f"vco sweep failed: the interpolated vctrl {control:.4g} V gives {landed.freq_mhz:.5g} MHz, {landing_pct:+.3g} % from the target", file=sys.stderr)
        return 1

    for volts, freq in sweep.items():
        print(f"freq_{volts * 10:.0f}_mhz = {freq:.6g}")
    print(f"smallest_gain_mhz_per_v = {min(slopes):.6g}")
    if min(slopes) > 0:
        print(f"gain_ratio = {max(slopes) / min(slopes):.6g}")
    print(f"target_vctrl_v = {control:.6g}")
    print(f"target_freq_mhz = {landed.freq_mhz:.6g}")
    print(f"target_power_uw = {landed.power_uw:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
