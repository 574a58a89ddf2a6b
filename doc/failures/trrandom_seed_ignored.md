# Noise seed ignored by the ring transient

## What failed

The noisy ring runs of `sizing/jitter_transient.py` with seeds 1 and 2 wrote identical
waveforms, and both read 49.26 ps of period sigma.

## Cause

The deck put its `.options seed=N` after the header, which carries signoff's
`.option seed=1`. ngspice keeps the first seed it reads and only warns "Multiple 'option
seed=val|random' found!". A `set rndseed` in the control section did not make trrandom
repeat either.

## Fix

The seed option now comes ahead of the header include. A resistor and capacitor fed by
one trrandom source then read the same RMS on a rerun with one seed and a different RMS
with another.
