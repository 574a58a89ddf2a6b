# Period-jitter estimate

## Design

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
period jitter of the ring is an estimate. `whirl/jitter.py` takes it from `.noise` of one
schematic whirl_stage held at its crossing. Both gates sit at vdd - swing/2, the tail gate
at the replica loop's `vtail`, the trim pins at the code, and the MIM node capacitors are
in place.

The noise is taken between the two outputs. The next pair responds to the difference of
its gates and rejects their common level, and an edge is the moment that difference passes
zero. At the crossing the tail current splits evenly, so the tail's own noise moves both
outputs together and drops out of the difference. A single-ended density would count it.
The specification names the replica half-cell for this run. The half-cell's gate sits at
vdd and carries the whole tail, so it is not at the crossing, and the whole stage is run
instead.

The estimate follows three equations.

| step | equation | default |
|---|---|---|
| band noise | sigma_v^2 = integral of S(f) df from f_low to f_high | f_low = oscillation frequency, f_high = 100 node poles |
| one edge | sigma_t = sigma_v / slew | slew of the differential output at its zero crossing |
| one period | sigma_period = sqrt(N) sigma_t | N = 8 crossings of a four-stage ring |

Noise below the oscillation frequency moves whole periods together and is left out of
period jitter. A hundred poles up, the node's RC has cut the density by 10^4 in power. The
node pole comes from an AC run of the same deck. The density is integrated as a power law
between each pair of points. That is exact for a flat density and for a 1/f slope, and a
single pole at 10 points a decade integrates to within 0.12 % of its closed form (40 points
a decade are used).

The slew and the density must both be differential. A sine of peak-to-peak swing A on each
output gives a differential slew of 2 pi f A at the crossing.

## Checks in each run

| check | fails when |
|---|---|
| solver | any analysis reports a solver other than Sparse (KLU has no `.noise`) |
| poly noise | one 1.41 x 24.07 um res_high_po strip at 10 uA reads zero noise, or more than 10 % off sqrt(4kTR) at the header's temperature |
| crossing | the stage's outputs sit more than 50 mV from vdd - swing/2 |
| header | the header's `vdd` differs from the vdd asked for |
| noise file | the file is missing, truncated, has fewer rows than the sweep, or holds a value that is negative or not finite |
| band | an edge lies outside the data, or the edges do not rise |
| slew | the slew is zero, negative or not finite |

## Use

```
python -m whirl.jitter HEADER FOLDER --vdd 1.8 --swing 0.4 --code 8 --slew 2.05e7 --frequency 10.81e6
```

HEADER holds the kit's models at the corner, the temperature and `.param vdd`, as in the
first lines of a signoff run deck. Without `--vtail` the tail gate comes from an operating
point of whirl_bias, whirl_opamp and whirl_replica with vref at vdd - swing. `--upper` and
`--edges` replace the defaults. The decks `replica_op.sp`, `resistor_noise.sp` and
`stage_noise.sp` are left in FOLDER.

## Results at tt

All runs are at tt, 1.8 V and 27 C, code 8, swing 0.4 V, on the schematic stage with its
pair and tail written as the drawn fingers. The header is the one that
`signoff sim signoff/whirl.toml model --corner tt` wrote for the model bench. The figures
of this section and of the transient check were made before the temperature compensation
and were not run again. The compensating devices now sit on every node, and the model
bench's estimate with them is in the datasheet.

| figure | value | deck |
|---|---|---|
| vtail of the replica loop | 0.75456 V | replica_op.sp |
| poly noise over sqrt(4kTR) | 1.0000 at 5821.4 ohm | resistor_noise.sp |
| stage outputs at the crossing | 1.601 V | stage_noise.sp |
| node pole | 10.39 MHz | stage_noise.sp |

The density falls as about 1/f^0.83 in power from 3.24 uV/sqrt(Hz) at 1 kHz to
184 nV/sqrt(Hz) at 1 MHz, which is the flicker noise of the 0.15 um pair. It reads
60.3 nV/sqrt(Hz) at 10 MHz and falls at 1/f^2 above the node pole, to 0.53 nV/sqrt(Hz) at
1 GHz. Flicker noise still reaches into the band, since the pole lies close to the
oscillation frequency.

![Differential noise density of one stage at its crossing, with the band of the estimate](jitter_density.png)

| estimate | rough slew | measured slew |
|---|---|---|
| band | 10.44 MHz to 1.039 GHz | 10.71 MHz to 1.039 GHz |
| sigma_v | 192.2 uV | 189.9 uV |
| differential slew | 26.24 V/us | 20.47 V/us |
| sigma_t per edge | 7.326 ps | 9.275 ps |
| period jitter estimate (8 edges) | 20.72 ps | 26.23 ps |

The rough column is `python -m whirl.jitter build/run/header.spice build/run/tt --vdd 1.8
--swing 0.4 --code 8 --slew 26.24e6 --frequency 10.44e6`, with the slew of a 0.4 V sine on
each output at 10.44 MHz. The measured column is the estimate that
`sizing/jitter_transient.py` makes from the noiseless ring's own period (93.38 ns) and
slew. The schematic ring's outputs do not reach the full 0.4 V in a half period, so its
slew is lower than the rough figure and its estimate higher. The model bench of
`signoff run signoff/whirl.toml` makes the same estimate at every corner with the slew of
its own schematic ring, 26.5 ps at tt before the compensation and 26.2 ps with it (the
datasheet lists all five).

## Transient check

`python sizing/jitter_transient.py HEADER --run-dir DIR --seed N` runs the four-stage
whirl_ring at the same `vtail` and code. A trrandom current source on each of its eight
nodes carries Gaussian values held for 0.2 ns. Its size gives each stage the estimate's
in-band differential noise, from an AC run of the node impedance, and comes to
2.925 pA/sqrt(Hz) a node (sigma 0.146 uA). The ring first runs without noise for its period,
its slew and the numerical floor, then with noise for 200 periods after 2 us. The periods
are taken between rising zero crossings of the last stage.

| run | period sigma (ps) | over the estimate |
|---|---|---|
| noiseless, 21 periods | 0.019 | |
| seed 1, 200 periods | 45.33 | 1.73 |
| seed 2, 200 periods | 48.62 | 1.85 |
| seed 3, 200 periods | 48.98 | 1.87 |

The transient reads 1.73 to 1.87 times the estimate over three seeds, each run with
`python sizing/jitter_transient.py build/run/header.spice --run-dir build/jitter_transient/seedN --seed N`.
Each run took about 5 minutes, and the three figures spread by about what 200 periods
allow (5 % a seed). The white sources also put noise below the oscillation frequency.
Counted down to 1 kHz through the node impedance of the seed-1 run, that noise would
raise sigma_v by 1.45. The rest
is likely noise that moves an edge between crossings, which the estimate leaves out. The
estimate is therefore low by a factor near 1.8 for white noise, and it says nothing of the
flicker noise's slow wander.

## Limits

The estimate sees the stage in one state, balanced, with noiseless inputs. Its slew comes
from the caller, and the estimate is only as good as that figure. The model bench makes
it at every corner, but the transient check has run at tt only.
