#!/usr/bin/env python3
# Trim residual between the process corners, from the model benches of `make residual`

import argparse
import sys
from pathlib import Path

SIZING = Path(__file__).resolve().parent
ROOT = SIZING.parent
sys.path.insert(0, str(ROOT))

from whirl import model  # noqa: E402

RUN = ROOT / "build" / "residual" / "spec" / "model"
REPORT = ROOT / "doc" / "trim_residual.md"
SUFFIX = "_temp_27.0_vdd_1.8"

# Run of each MOS corner (ss, tt, ff) at each passive corner (low, typical, high)
CORNERS = (
    ("ss_rc_low", "ss_rc_typical", "ss"),
    ("tt_rc_low", "tt", "tt_rc_high"),
    ("ff", "ff_rc_typical", "ff_rc_high"),
)
MOS = ("ss", "tt", "ff")
PASSIVE = ("low", "typical", "high")
POINTS = 21


class ResidualError(Exception):
    pass


def read_parameters(path):
    if not path.is_file():
        raise ResidualError(f"{path} is missing; run `make residual`")
    try:
        return model.read_parameters(path)
    except model.ModelError as error:
        raise ResidualError(str(error)) from None


def load_table(values, path):
    """R_eff at each code times k(code) / k(8), so that 2 N k(8) R C is the period at every code."""
    try:
        return {code: values[f"r_eff_code{code}_temp27_ohm"] * values[f"k_code{code}_temp27"] / values["k"] for code in model.CODES}
    except KeyError as missing:
        raise ResidualError(f"{path} has no {missing.args[0]}") from None


def field(values, name, path):
    if name not in values:
        raise ResidualError(f"{path} has no {name}")
    return values[name]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", type=Path, default=RUN)
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args()

    runs = [[arguments.run / f"{name}{SUFFIX}" / "model_parameters.txt" for name in row] for row in CORNERS]
    parameters = [[read_parameters(path) for path in row] for row in runs]

    # k over MOS and passive corners, loads and capacitance from the typical MOS row
    k = [[field(values, "k", path) for values, path in zip(row, paths)] for row, paths in zip(parameters, runs)]
    typical, typical_paths = parameters[1], runs[1]
    r_load = [load_table(values, path) for values, path in zip(typical, typical_paths)]
    c_node = [field(values, "c_node_f", path) for values, path in zip(typical, typical_paths)]

    worst = model.residual_sweep(k, r_load, c_node, POINTS)

    # the corners themselves
    rows = []
    for mos, row, paths in zip(MOS, parameters, runs):
        for passive, values, path in zip(PASSIVE, row, paths):
            loads = load_table(values, path)
            frequencies = {code: model.ring_frequency(values["k"], loads[code], values["c_node_f"]) for code in model.CODES}
            error, code = model.residual_pct(frequencies)
            rows.append(f"| {mos} | {passive} | {frequencies[model.NOMINAL_CODE] / 1e6:.3f} | {code} | {error:+.2f} |")

    def position(x, names):
        return f"{x:+.1f} ({names[0]} at -1, {names[2]} at +1)"

    text = [
        "# Trim residual between the corners",
        "",
        "This file is written by `sizing/trim_residual.py` from the model benches of `make residual`",
        "(`signoff sim sizing/residual.toml model` at nine process corners, 1.8 V and 27 C, every block extracted).",
        "",
        "The model takes k at each MOS and passive corner, and the load at every code (with its",
        "compensation, and scaled by the ring constant's change with the code) and the node",
        "capacitance at each passive corner. Between the corners it interpolates each quadratically,",
        f"moving MOS, resistor and capacitor on their own over {POINTS} points each, and picks the best code",
        "at every point. k follows the mean position of the resistor and the capacitor.",
        "",
        "| MOS | passives | model at code 8 (MHz) | best code | residual (%) |",
        "|---|---|---|---|---|",
        *rows,
        "",
        f"The worst residual over the sweep is {worst.error_pct:+.2f} % at code {worst.code}, with MOS at",
        f"{position(worst.mos, MOS)}, the resistor at {position(worst.resistor, PASSIVE)} and the",
        f"capacitor at {position(worst.capacitor, PASSIVE)}.",
    ]
    arguments.report.write_text("\n".join(text) + "\n")
    print(f"worst_residual_pct = {worst.error_pct:.4g}")
    print(f"worst_code = {worst.code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResidualError, model.ModelError) as error:
        print(f"trim_residual.py: {error}", file=sys.stderr)
        sys.exit(1)
