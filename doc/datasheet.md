# whirl-clock datasheet

## Design

whirl-clock is a 10.44 MHz clock oscillator for SKY130 digital logic. Four NMOS
differential pairs with res_high_po loads and cap_mim_m3_1 node capacitors form a ring. A
replica of one stage's conducting half, held 0.4 V below vdd by an op-amp, sets every tail
current, so the swing follows the reference and the stage delay follows the load
resistance and node capacitance instead of the supply. A converter follows the last
stage's outputs, couples each through a MIM, compares them in a symmetric OTA and drives a
CMOS clock. A static 4-bit code trims all nine loads together.

```
 vdd ───────┬──────────────────┬───────────────────────────┬──────────────────────┐
            │                  │                           │                      │
     ┌──────┴─────┐     ┌──────┴──────┐  vtail   ┌─────────┴──────────┐ outp  ┌───┴────────┐
     │ whirl_bias │ vbn │ whirl_opamp ├─────────>│ whirl_core         ├──────>│ whirl_conv ├──> clk
     │ beta mult. ├──┬─>│ two stages  │          │  whirl_ring        │ outn  │ OTA and    │
     │ start-up   │  │  └──▲──────▲───┘          │  whirl_replica     ├──────>│ buffer     │
     └────────────┘  │ inp │  inn │              └───┬───────────▲────┘       └───▲────────┘
                     │     │      └── vref           │ rep       │ trim[3:0]      │ vbn
                     │     └─────────────────────────┘                            │
                     └────────────────────────────────────────────────────────────┘
```

| block | function | state |
|---|---|---|
| whirl_core | ring of four stages, replica half-cell, trim inverters | drawn, checked by `signoff run signoff/core.toml` |
| whirl_bias | beta-multiplier bias with start-up | schematic |
| whirl_opamp | two-stage Miller op-amp of the replica loop | schematic |
| whirl_conv | followers, MIM coupling, symmetric OTA and buffer | schematic |

## Pins

| pin of whirl_top | kind | range |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | 0 V |
| vref | analog input, a gate only | vdd - 0.4 V, from the user |
| trim0 to trim3 | static CMOS inputs | code 8 is nominal, higher codes run faster |
| clk | CMOS output | one sky130_fd_sc_hd__clkbuf_4 and 20 fF |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| reference | vdd - 0.4 V, tracking the supply |
| trim code | 0 to 15, held static while the clock runs |
| clock load | one clkbuf_4 driving four dfxtp_1 clock pins |

The corners of the results are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and
capacitors high), ff (1.98 V, 125 C, resistors and capacitors low), sf and fs (1.8 V,
27 C).

## Results

Every figure in this table comes from one run, `signoff run signoff/whirl.toml -j 5`,
on the extracted whirl_core (capacitance only) with the bias, op-amp and converter as
schematics. The minimum and maximum are over the five corners, and the corner that gives
each is in brackets. Rows that the specification sets at tt alone have one figure.

| row | specification | minimum | typical (tt) | maximum | status |
|---|---|---|---|---|---|
| frequency at code 8 (MHz) | 10.13 to 10.75 at tt | | 10.464 | | met |
| supply spread at -40 C (%) | at most 2 | 0.77 (ss) | 0.88 | 1.07 (ff) | met |
| supply spread at 125 C (%) | at most 2 | 0.71 (ss) | 0.83 | 0.99 (ff) | met |
| temperature spread (%) | at most 20 | 12.85 (ff) | 13.08 | 13.14 (fs) | met |
| temperature spread, stretch (%) | at most 8 | 12.85 (ff) | 13.08 | 13.14 (fs) | missed, stretch |
| error after trim at 1.8 V, 27 C (%) | at most 2 | 0.03 (fs) | 0.23 | 1.49 (ss) | met |
| frequency sigma over mean, 30 samples | at most 0.01 at tt | | 0.0031 | | met |
| duty cycle (%) | 45 to 55 | 49.73 (ss) | 50.19 | 50.93 (ff) | met |
| duty cycle over 30 samples at tt (%) | 45 to 55, project row | 48.99 | 50.06 (mean) | 51.24 | met |
| supply power (uW) | at most 350 at tt | | 275.7 | | met |
| output swing (% of vdd) | at least 90 | 101.08 (sf) | 102.05 | 102.82 (ss) | met |
| loop phase margin, code 0 (deg) | at least 45 | 66.1 (ss) | 70.0 | 77.7 (ff) | met |
| loop phase margin, code 8 (deg) | at least 45 | 71.8 (ss) | 75.3 | 82.1 (ff) | met |
| loop phase margin, code 15 (deg) | at least 45 | 76.3 (ss) | 79.4 | 85.1 (ff) | met |
| bias start-up ratio, 1 us and 1 ms ramps | 0.95 to 1.05 | 0.9997 (ss) | 1.000 | 1.000 (ff) | met |
| model against the circuit (%) | at most 2 | 0.039 (ff) | 0.043 | 0.054 (fs) | met |

The same run gives these figures of the osc and trim benches at each corner. The
specification holds frequency and power at tt only, and the trim takes up the other
corners.

| corner | frequency at code 8 (MHz) | power (uW) | untrimmed (%) | trim code |
|---|---|---|---|---|
| tt | 10.464 | 275.7 | +0.23 | 8 |
| ss | 8.566 | 205.9 | -21.33 | 13 |
| ff | 12.775 | 385.9 | +32.53 | 1 |
| sf | 10.491 | 275.9 | +0.49 | 8 |
| fs | 10.437 | 275.6 | -0.03 | 8 |

The osc bench limits its time step to 1 ns. The wake bench below, at 0.2 ns, settles at
10.489 MHz at tt, so the osc bench reads the clock about 0.24 % slow.

## Curves

`make datasheet` draws these plots with `doc/datasheet.py` from the run above, from the
model benches of `make residual` and from the benches of `sizing/datasheet.toml`. All come
from the extracted core with the other blocks as schematics.

![Frequency against supply at code 8, both temperature ends, five corners](datasheet_supply.png)

![Frequency against temperature at code 8 and 1.8 V, five corners](datasheet_temperature.png)

![Frequency against trim code at 1.8 V and 27 C, the trim searches and the model](datasheet_trim.png)

The points of the trim plot are the codes that each trim search of the run above tried.
The lines are the model at 1.8 V and 27 C from the residual run of `make residual`
(`signoff sim sizing/residual.toml model`), at tt, ss with resistors and capacitors high,
and ff with them low.

![Frequency and duty cycle over 30 mismatch samples at tt](datasheet_mismatch.png)

![Clock period through a 100 mV supply step at tt](datasheet_step.png)

![Drawn whirl_core](whirl_core.png)

`make plot` draws the core from the GDS that `make layout` writes.

## Start-up and supply step

These come from `signoff sim sizing/datasheet.toml wake step --corner tt -j 2 --out build/datasheet`,
at code 8 on the extracted core.

| figure | tt |
|---|---|
| start-up time after a 0.5 us supply ramp, to the first period that stays within 1 % (us) | 0.29 |
| largest period change after a 100 mV step up (%) | -3.51 |
| periods until within 0.5 % after the step up | 2 |
| steady period shift after the step up (%) | -0.23 |
| largest period change after the step back down (%) | +4.96 |
| periods until within 0.5 % after the step down | 2 |
| steady period shift after the step down (%) | +0.23 |

## Frequency model

`whirl/model.py` gives f = 1 / (2 N k R_L C_N) with N = 4. The model bench of the run above
(`benches/model.py`) fits it at each corner from block runs at that corner and temperature
and runs the whole IP once to compare.

| parameter | block run |
|---|---|
| R_L at every code, at -40, 27 and 125 C, and at 1.62, 1.8 and 1.98 V | the extracted replica load with the tails off and rep held at the replica's swing |
| tc1, tc2 | a quadratic through the code-8 load at the three temperatures |
| C_N | mean of the eight ring nodes of the extracted core, from an AC run with the tails off |
| swing and tail gate | operating point of the bias, op-amp and replica, extracted and schematic |
| k | the period of four schematic stages at their own replica's tail gate, over 2 N R_L C_N of the same stages |
| mismatch term | the kit's Pelgrom coefficients of res_high_po (body and heads) and cap_mim_m3_1 |

| corner | k | R_L (kOhm) | C_N (fF) | model (MHz) | circuit (MHz) | error (%) |
|---|---|---|---|---|---|---|
| tt | 0.6205 | 19.980 | 963.1 | 10.469 | 10.464 | 0.043 |
| ss | 0.6146 | 21.970 | 1080.3 | 8.569 | 8.566 | 0.039 |
| ff | 0.6310 | 18.175 | 852.8 | 12.780 | 12.775 | 0.039 |
| sf | 0.6188 | 19.991 | 962.7 | 10.496 | 10.491 | 0.052 |
| fs | 0.6221 | 19.971 | 963.5 | 10.442 | 10.437 | 0.054 |

k is measured at each corner's own supply and temperature, so the model's temperature term
covers the load alone. The code-8 load rises 8.5 % from -40 to 125 C at tt. k at 1.8 V and
27 C with typical passives runs from 0.6128 (ff) to 0.6267 (ss) in the residual run, and
the ff corner's k rises from 0.6149 at 1.8 V and 27 C to 0.6310 at 1.98 V and 125 C.
The mismatch term from the loads and capacitors alone is 0.087 % of f, against the 0.31 %
of the 30-sample run. The pair and tail mismatch, which the term leaves out, carry the
rest.

The model leaves out the converter's input capacitance, about 2 fF a follower by the
converter's sizing note. A
planted fault (`tests/faults/large_follower.patch`) draws the followers 20 by 4 um, and
model_agreement then fails at every corner with 3.0 to 3.3 %.

## Trim residual between the corners

`make residual` runs the model bench at nine process corners at 1.8 V and 27 C, and
`sizing/trim_residual.py` interpolates k, R_L and C_N between them and picks the best code
at every point. Its record is the document "Trim residual between the corners". The model
agreed with the whole IP within 0.22 % at all nine.

| case | residual after trim |
|---|---|
| the five signoff corners, trim bench of the run above | 0.03 to 1.49 % |
| nine corners of the residual run, model | -2.69 to +2.75 % |
| worst between the corners, model | +3.10 % at code 13, resistors and capacitors high |

A die between the corners can therefore stay up to 3.1 % off after trim. The trim code's
steps are equal in ohms and reach 5.9 % between codes 12 and 13, where the slow passives
land. The design review's aim of about 2 % is not met, and the pending list carries it.

## Period jitter, an estimate

ngspice has no periodic noise analysis, so the period jitter is an estimate. The model
bench takes `.noise` of one schematic stage held at its crossing by its own replica,
integrates the differential density from the clock frequency to 100 node poles, divides by
the differential slew of its schematic ring at the crossing and adds eight crossings a
period in power. The specification names the replica half-cell biased at its crossing.
The replica's own gate sits at vdd, so a whole stage with both gates at the crossing stands
in for two such halves, and its differential noise is what the next pair sees. The
document "Period-jitter estimate" gives the method.

| corner | period-jitter estimate (ps) |
|---|---|
| tt | 26.5 |
| ss | 31.7 |
| ff | 23.0 |
| sf | 26.5 |
| fs | 26.5 |

The estimate assumes the crossings of a period are independent, that noise below the
clock frequency moves whole periods and drops out, and that the balanced stage's noise
stands for the switching one. A seeded transient of the schematic ring at tt with white
noise currents sized from the same `.noise` read 45.3 to 49.0 ps over three seeds of 200
periods, 1.73 to 1.87 times the estimate. The estimate therefore reads low, by a factor
near 1.8 at tt. Flicker noise is in the estimate's band but not in the transient.

## Area

| block | area (um2) | source |
|---|---|---|
| whirl_core, drawn | 19049 | `signoff run signoff/core.toml`, whirl_core.area_um2 |
| whirl_bias | 1100, estimate | `python sizing/area_estimate.py` |
| whirl_opamp | 1900, estimate | `python sizing/area_estimate.py` |
| whirl_conv | 3400, estimate | `python sizing/area_estimate.py` |
| whole IP | 25400, estimate | sum |

The estimate scales each undrawn block's device footprint by the drawn core's density,
2.56 times its own footprint.

## Not met and not run

The stretch row holds the temperature spread to 8 % and the IP reaches 12.85 to 13.14 %.
The load's positive temperature coefficient gives 8.5 % alone at tt. k rises with
temperature too (at ff, 0.6149 at 27 C and 0.6310 at 125 C in the model benches), which
adds about 4.6 points. Meeting 8 % would take a load or a tail current with an
opposite temperature term, which is not designed.

The start-up, supply-step and jitter transient runs were made at tt only. The jitter
estimate was made at every corner but not checked by a transient away from tt. The
bias, op-amp and converter are not drawn, so their area is an estimate and their wiring
is the schematic's estimate.
