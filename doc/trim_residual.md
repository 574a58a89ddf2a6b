# Trim residual between the corners

This file is written by `sizing/trim_residual.py` from the model benches of `make residual`
(`signoff sim sizing/residual.toml model` at nine process corners, 1.8 V and 27 C, extracted core).

The model takes k at each MOS and passive corner, and the load at every code and the node
capacitance at each passive corner. Between the corners it interpolates each quadratically,
moving MOS, resistor and capacitor on their own over 21 points each, and picks the best code
at every point. k follows the mean position of the resistor and the capacitor.

| MOS | passives | model at code 8 (MHz) | best code | residual (%) |
|---|---|---|---|---|
| ss | low | 13.738 | 1 | +0.06 |
| ss | typical | 10.436 | 8 | -0.04 |
| ss | high | 8.211 | 13 | +1.85 |
| tt | low | 13.786 | 1 | +0.53 |
| tt | typical | 10.469 | 8 | +0.28 |
| tt | high | 8.235 | 13 | +2.75 |
| ff | low | 13.867 | 1 | +1.25 |
| ff | typical | 10.527 | 8 | +0.84 |
| ff | high | 8.279 | 12 | -2.69 |

The worst residual over the sweep is +3.10 % at code 13, with MOS at
+0.3 (ss at -1, ff at +1), the resistor at +1.0 (low at -1, high at +1) and the
capacitor at +1.0 (low at -1, high at +1).
