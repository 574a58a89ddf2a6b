# Trim residual between the corners

This file is written by `sizing/trim_residual.py` from the model benches of `make residual`
(`signoff sim sizing/residual.toml model` at nine process corners, 1.8 V and 27 C, extracted core).

The model takes k at each MOS and passive corner, and the load at every code (with its
compensation, and scaled by the ring constant's change with the code) and the node
capacitance at each passive corner. Between the corners it interpolates each quadratically,
moving MOS, resistor and capacitor on their own over 21 points each, and picks the best code
at every point. k follows the mean position of the resistor and the capacitor.

| MOS | passives | model at code 8 (MHz) | best code | residual (%) |
|---|---|---|---|---|
| ss | low | 13.478 | 2 | +0.81 |
| ss | typical | 10.279 | 8 | -1.54 |
| ss | high | 8.115 | 13 | +1.41 |
| tt | low | 13.591 | 1 | -1.74 |
| tt | typical | 10.360 | 8 | -0.76 |
| tt | high | 8.176 | 13 | +2.91 |
| ff | low | 13.744 | 1 | -0.60 |
| ff | typical | 10.472 | 8 | +0.31 |
| ff | high | 8.261 | 12 | -2.19 |

The worst residual over the sweep is -3.22 % at code 12, with MOS at
+0.4 (ss at -1, ff at +1), the resistor at +1.0 (low at -1, high at +1) and the
capacitor at +1.0 (low at -1, high at +1).
