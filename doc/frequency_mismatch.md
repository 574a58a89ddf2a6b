# Frequency mismatch at the slow and fast corners

This file is written by `sizing/mismatch_record.py` from the run of `make mismatch`, which is

    signoff sim sizing/mismatch.toml osc --corner ss,ff --samples 60 --seed 29 -j 8 --out build/mismatch

It runs the osc bench (code 8, untrimmed, each corner's own supply and temperature) on the
extracted blocks, 60 mismatch samples a corner with seed 29.

## Design

The gate line of the loads' compensation comes from one diode, one sink and one divider in
whirl_tempco, so their mismatch moves every load's compensating share on a die together. The
share is largest at the fast corner, where the compensation's mismatch shows most. The
project holds the sigma over the mean to 0.5 % at both corners, against the 1 % that the
specification sets at typical.

## Results

Sigma is the sample standard deviation over the mean.

| corner | samples | mean (MHz) | sigma / mean (%) | min (MHz) | max (MHz) | 0.5 % |
|---|---|---|---|---|---|---|
| ss | 60 | 8.3204 | 0.30 | 8.2684 | 8.3857 | met |
| ff | 60 | 14.0009 | 1.12 | 13.6658 | 14.3590 | not met |
