# Trim residual between the corners

This file is written by `sizing/trim_residual.py` from the model benches of `make residual`
(`signoff sim sizing/residual.toml model` at nine process corners, 1.8 V and 27 C, every block extracted).

The model takes k at each MOS and passive corner, and the load at every code (with its
compensation, and scaled by the ring constant's change with the code) and the node
capacitance at each passive corner. Between the corners it interpolates each quadratically,
moving MOS, resistor and capacitor on their own over 21 points each, and picks the best code
at every point. k follows the mean position of the resistor and the capacitor.

| MOS | passives | model at code 8 (MHz) | best code | residual (%) |
|---|---|---|---|---|
| ss | low | 13.497 | 2 | +0.88 |
| ss | typical | 10.293 | 8 | -1.41 |
| ss | high | 8.126 | 13 | +1.63 |
| tt | low | 13.613 | 1 | -1.65 |
| tt | typical | 10.377 | 8 | -0.61 |
| tt | high | 8.189 | 13 | +3.18 |
| ff | low | 13.771 | 1 | -0.50 |
| ff | typical | 10.492 | 8 | +0.49 |
| ff | high | 8.277 | 12 | -1.94 |

The worst residual over the sweep is -3.24 % at code 12, with MOS at
+0.1 (ss at -1, ff at +1), the resistor at +1.0 (low at -1, high at +1) and the
capacitor at +1.0 (low at -1, high at +1).
