# Ring transient stops at its last step

## What failed

The first noiseless run of `sizing/jitter_transient.py` ended with "Timestep too small"
at exactly its stop time of 4 us, naming the branch of the trim source `vtrim3`. ngspice
exited with 1, so the run gave no figure.

## Cause

With a 0.2 ns step limit the ring stopped the same way at 3.999, 4 and 4.001 us, with
Gear or trapezoidal integration, while 4.00005 us and 6 us ran through. The step only
collapses at the end of the run, so it is the last step landing a hair before the stop
time and not the circuit.

## Fix

The script limits the step to 0.1 ns, which ran through at 4 us. The noiseless ring's
period spread stays at 0.023 ps over 21 periods.
