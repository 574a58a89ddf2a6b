# Duty spread under mismatch

## What failed

Under mismatch at tt the clock's duty cycle spread far more than the nominal runs
suggested. Two hundred samples (seed 11, code 8) gave a mean of 48.96 %, a sigma of 2.08
points and a minimum of 42.16 %, and three samples fell under the 45 % limit. The nominal
crossings ran from 45.54 % (ff, -40 C, 1.62 V) to 50.46 % (ss, 125 C, 1.98 V), so the worst
sat only 0.5 points inside the limit.

## Cause

Two sources of about the same size added up. The ring's two outputs differ in their mean
by up to about 10 mV under mismatch, and the converter compared them directly, so the
ring's own crossing gave a sigma of 0.88 points. The converter added its own offset,
mostly from the turn-around mirror of W = 1 um, L = 0.5 um. Its output node moved slowly,
with 10 to 12 ns edges at tt, so the nominal duty also shifted with the corner.

Enlarging the converter's devices did not help. With the pfet mirrors at L = 0.6 um the
sigma rose to 2.80 points, because the longer pfets raised VSG and left the input pair,
whose gates sit 0.2 V below vdd, without VDS.

## Fix

Source followers now take the ring outputs into an AC coupling of 290 fF and 150 kOhm,
and the comparator sees each side about its own mean. The comparator pair moved off the
ring node and grew to W = 16 um, L = 0.5 um, and its mirrors went to L = 1.5 um in strong
inversion. A squaring inverter with its threshold above vdd/2 centres the duty.

| attempt | change | duty mean (%) | sigma (points) | run |
|---|---|---|---|---|
| before | | 48.96 | 2.08 | 200 samples |
| before | | 49.33 | 1.50 | 30 samples |
| 1 | followers, AC coupling, pair W = 8 um, L = 0.5 um, pfet mirrors W = 2 um, L = 1 um, turn-around W = 1 um, L = 1 um, squaring pfet W = 1.5 um | 49.53 | 0.69 | 30 samples |
| 2 | pair W = 16 um, pfet mirrors W = 3 um, L = 1.5 um, turn-around W = 1.5 um, L = 1.5 um, 290 fF coupling | 49.28 | 0.53 | 30 samples |
| 3 | squaring pfet W = 4 um instead of 1.5 um | 50.16 | 0.51 | 30 samples |
| 3 | as above | 50.22 | 0.59 | 200 samples, the record |

Every run is `signoff sim signoff/whirl.toml osc --corner tt --samples N --seed 11 -j 3` on
the schematic. The nominal crossings now run from 48.92 % (sf, -40 C, 1.62 V) to 51.14 %
(fs, 125 C, 1.98 V), and the power at tt rose from 256.8 to 275.6 uW.
