# Clock swing above the rails

## What failed

The first `osc` runs gave a swing of 109 % of VDD. The clock rose to 1.93 V and fell to
-0.09 V, and both edges were followed by an alternating error that decayed over about
twenty time steps.

## Cause

The ringing alternated sign at every time step, which is the signature of trapezoidal
integration on a stiff node and not of the circuit. The clock net sees a fast edge from
the output buffer and the Miller capacitance of the clkbuf_4 input.

## Fix

Every simulation now uses Gear integration (`method=gear` in the `[spice]` options of
`signoff/whirl.toml`). The swing at tt fell to 101.9 %, and the frequency moved by
0.2 %. What remains above 100 % is real coupling through the clkbuf_4 input.
