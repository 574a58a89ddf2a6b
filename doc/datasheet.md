# whirl-clock datasheet

## Design

whirl-clock is a 10.44 MHz clock oscillator for SKY130 digital logic. Four NMOS
differential pairs with res_high_po loads and cap_mim_m3_1 node capacitors form a ring. A
replica of one stage's conducting half, held 0.4 V below vdd by an op-amp, sets every tail
current, so the swing follows the reference and the stage delay follows the load
resistance and node capacitance instead of the supply. A converter follows the last
stage's outputs, couples each through a MIM, compares them in a symmetric OTA and drives a
CMOS clock. A static 4-bit code trims all nine loads together.

The resistor rises with temperature and so does the ring constant k, which together slowed
the clock by 13 % from -40 to 125 C. Each of the nine loads therefore has a PMOS in
parallel, just above its threshold. whirl_tempco mirrors the tail current into a PMOS
diode and holds the devices' gate line at 0.9 of the diode's VSG, so a tenth of the
threshold stays in their overdrive and falls away as the threshold falls with temperature.
Their conductance is 2.4 % of the resistor's at ss and -40 C, 7.6 % at tt and 27 C, and
22 % at ff and 125 C (the model benches of the full run below). Since
the diode's current is a copy of the tail current, which the replica loop sets in
proportion to the load's conductance, the devices follow the trim code with no switches of
their own (4.9 % of the resistor's conductance at code 0, 7.6 % at code 8 and 11.4 % at
code 15, tt and 27 C), and the loop holds them over the supply.

```
 vdd ───────┬──────────────────┬───────────────────────────┬──────────────────────┐
            │                  │                           │                      │
     ┌──────┴─────┐     ┌──────┴──────┐  vtail   ┌─────────┴──────────┐ outp  ┌───┴────────┐
     │ whirl_bias │ vbn │ whirl_opamp ├─────────>│ whirl_core         ├──────>│ whirl_conv ├──> clk
     │ beta mult. ├──┬─>│ two stages  │          │  whirl_ring        │ outn  │ OTA and    │
     │ start-up   │  │  └──▲──────▲───┘          │  whirl_replica     ├──────>│ buffer     │
     └────────────┘  │ inp │  inn │              └───┬───────────▲────┘       └───▲────────┘
                     │     │      └── vref           │ rep   ▲   │ trim[3:0]      │ vbn
                     │     └─────────────────────────┘       │ vcomp              │
                     │                  vtail ┌──────────────┴─┐                  │
                     │                  ─────>│ whirl_tempco   │                  │
                     │                        └────────────────┘                  │
                     └────────────────────────────────────────────────────────────┘
```

| block | function | state |
|---|---|---|
| whirl_core | ring of four stages, replica half-cell, trim inverters, a compensating PMOS beside each load | drawn, checked by `signoff run signoff/core.toml` |
| whirl_bias | beta-multiplier bias with start-up | schematic |
| whirl_opamp | two-stage Miller op-amp of the replica loop | schematic |
| whirl_conv | followers, MIM coupling, symmetric OTA and buffer | schematic |
| whirl_tempco | gate line of the compensating devices, from a mirror of the tail current | schematic |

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

Every figure in this table comes from one run, `signoff run signoff/whirl.toml`, which
ended in SIGNOFF PASS, on the extracted whirl_core (capacitance only) with the bias,
op-amp, converter and whirl_tempco as schematics. The minimum and maximum are over the
five corners, and the corner that gives each is in brackets. Rows that the specification
sets at tt alone have one figure.

| row | specification | minimum | typical (tt) | maximum | status |
|---|---|---|---|---|---|
| frequency at code 8 (MHz) | 10.13 to 10.75 at tt | | 10.337 | | met |
| supply spread at -40 C (%) | at most 2 | 0.78 (ss) | 0.90 | 1.09 (ff) | met |
| supply spread at 125 C (%) | at most 2 | 0.82 (ss) | 0.94 | 1.13 (ff) | met |
| temperature spread (%) | at most 20 | 2.90 (ff) | 3.62 | 4.36 (sf) | met |
| temperature spread, stretch (%) | at most 8 | 2.90 (ff) | 3.62 | 4.36 (sf) | met |
| temperature spread at code 0 (%) | at most 8, project row | 5.66 (ff) | 6.76 | 7.59 (sf) | met |
| temperature spread at code 15 (%) | at most 8, project row | 3.11 (ss) | 4.35 | 6.07 (ff) | met |
| error after trim at 1.8 V, 27 C (%) | at most 2 | 0.69 (fs) | 0.99 | 1.36 (ss) | met |
| frequency sigma over mean, 30 samples | at most 0.01 at tt | | 0.0045 | | met |
| duty cycle (%) | 45 to 55 | 49.75 (ss) | 50.16 | 50.72 (ff) | met |
| duty cycle over 30 samples at tt (%) | 45 to 55, project row | 48.65 | | 52.17 | met |
| supply power (uW) | at most 350 at tt | | 298.2 | | met |
| frequency at 125 C, code 8, 1.8 V (MHz) | 10.13 to 10.75 at tt, project row | | 10.329 | | met |
| output swing (% of vdd) | at least 90 | 101.95 (sf) | 101.95 | 102.47 (ss) | met |
| loop phase margin, code 0 (deg) | at least 45 | 60.5 (ss) | 64.6 | 73.0 (ff) | met |
| loop phase margin, code 8 (deg) | at least 45 | 67.9 (ss) | 71.9 | 80.3 (ff) | met |
| loop phase margin, code 15 (deg) | at least 45 | 74.1 (ss) | 78.4 | 87.2 (ff) | met |
| bias start-up ratio, 1 us and 1 ms ramps | 0.95 to 1.05 | 0.9997 (ss) | 1.000 | 1.000 (ff) | met |
| model against the circuit (%) | at most 2 | 0.15 (ss) | 0.23 | 0.30 (ff) | met |
| model at -40 and 125 C and codes 0 and 15, worst (%) | at most 2, project row | 0.25 (ss) | 0.33 | 0.55 (ff) | met |

Before compensation the same rows read 12.85 to 13.14 % for the temperature spread,
275.7 uW at tt, 66.1 degrees for the worst phase margin and 0.31 % for the frequency sigma.
A planted fault (`tests/faults/ring_compensation_open.patch`) leaves out the via that joins
each ring load's compensating device to its node, and the clock then runs at 9.80 MHz at tt
and 125 C, which the project row freq_hot catches (the faults check of the same run). The
compensation adds 22.5 uW at tt. whirl_tempco draws 4.9 uA of it (a one-off operating
point of the schematic replica loop at tt, whose deck is not kept), and the rest is the tail current that the devices' share of
each load adds. The worst phase margin fell by 5.6 degrees, at ss and code 0. The
frequency sigma rose from 0.31 to 0.45 %, and the model's mismatch term, which counts the
resistors and the MIMs alone, leaves the devices' threshold mismatch out.

The same run gives these figures of the osc and trim benches at each corner. The
specification holds frequency and power at tt only, and the trim takes up the other
corners.

| corner | frequency at code 8 (MHz) | power (uW) | untrimmed (%) | trim code |
|---|---|---|---|---|
| tt | 10.337 | 298.2 | -0.99 | 8 |
| ss | 8.317 | 215.9 | -22.36 | 13 |
| ff | 13.894 | 447.2 | +31.09 | 1 |
| sf | 10.315 | 297.1 | -1.20 | 8 |
| fs | 10.368 | 299.5 | -0.69 | 8 |

The osc bench limits its time step to 1 ns. The wake bench below, at 0.2 ns, settles at
10.364 MHz at tt, so the osc bench reads the clock about 0.26 % slow.

## Curves

`make datasheet` draws these plots with `doc/datasheet.py` from the run above, from the
model benches of `make residual` and from the benches of `sizing/datasheet.toml`. All come
from the extracted core with the other blocks as schematics.

![Frequency against supply at code 8, both temperature ends, five corners](datasheet_supply.png)

![Frequency against temperature at code 8 and 1.8 V, five corners, with the compensation on and off](datasheet_temperature.png)

The temperature plot shows each corner against its own 27 C frequency. The solid lines are
the temp bench of the run above. The dashed lines are the same IP with the compensating
devices held off (vcomp on vdd), from `signoff sim sizing/datasheet.toml temp_off --corner
tt,ss,ff,sf,fs --at vdd=1.8 --at temp=27 -j 5 --out build/datasheet_off`, which gives a
spread of 12.97 to 13.25 % against the 12.85 to 13.14 % of the core before the devices
were drawn.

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
| start-up time after a 0.5 us supply ramp, to the first period that stays within 1 % (us) | 0.37 |
| largest period change after a 100 mV step up (%) | -2.95 |
| periods until within 0.5 % after the step up | 2 |
| steady period shift after the step up (%) | -0.24 |
| largest period change after the step back down (%) | +4.10 |
| periods until within 0.5 % after the step down | 2 |
| steady period shift after the step down (%) | +0.24 |

## Frequency model

`whirl/model.py` gives f = 1 / (2 N k(code, T) R_eff(code, T) C_N) with N = 4, where the
load is the resistor and the compensating device in parallel.

| term | equation |
|---|---|
| load | R_eff = 1 / (1 / R_L + G_comp) |
| resistor | R_L(code, T) = R_L(code, 27) (1 + tc1 dT + tc2 dT^2), tc1 and tc2 for each code |
| compensating device | G_comp(code, T) = G_comp(code, 27) (1 + g1 dT + g2 dT^2), g1 and g2 for each code |
| ring constant | k(code, T) = k(8, 27) (1 + k1 dT + k2 dT^2) kappa(code), kappa quadratic through codes 0, 8 and 15 |
| supply | R_eff and k at 1.62 and 1.98 V over their values at the corner's supply, interpolated |
| mismatch | the kit's Pelgrom coefficients of res_high_po (body and heads) and cap_mim_m3_1 |

Here dT = T - 27 C, and every temperature curve goes through block runs at -40, 27 and
125 C. The model bench of the run above (`benches/model.py`) makes those runs at each
corner and then simulates the whole IP at five points itself.

| parameter | block run |
|---|---|
| swing, vtail and vcomp | operating points of the bias, op-amp, replica and whirl_tempco, extracted and schematic, at every code and the three temperatures, and at code 8 at the other two supplies |
| R_L and G_comp | the extracted replica load with the tails off, rep held at the loop's swing and vcomp from a whirl_tempco on a copy of the loop's vtail; a second core with vcomp on vdd gives R_L alone |
| C_N | mean of the eight ring nodes of the extracted core, from an AC run with the tails off |
| k | the period of four schematic stages at their own replica's bias, over 2 N R_eff C_N of the same stages, at code 8 at the three temperatures, at codes 0 and 15, and at the other two supplies |

At 27 C and code 8 the run gave these parameters.

| corner | k | k1 (1/C) | R_L (kOhm) | tc1 (1/C) | G_comp (uS) | g1 (1/C) |
|---|---|---|---|---|---|---|
| tt | 0.594 | 6.46e-4 | 19.98 | 4.78e-4 | 3.80 | 1.17e-2 |
| ss | 0.609 | 6.28e-4 | 22.57 | 4.76e-4 | 3.00 | 1.19e-2 |
| ff | 0.576 | 6.54e-4 | 17.19 | 4.78e-4 | 4.95 | 1.15e-2 |
| sf | 0.591 | 6.43e-4 | 19.99 | 4.77e-4 | 3.46 | 1.18e-2 |
| fs | 0.597 | 6.45e-4 | 19.97 | 4.79e-4 | 4.18 | 1.16e-2 |

k, the resistor and the device's conductance all rise with temperature. The device's rises
about 25 times faster than the resistor's, and its share of the load goes from 2.4 % at
ss and -40 C to 22 % at ff and 125 C, which cancels the rise of k and R_L.

The bench compares the model with the whole IP at the corner's own conditions (row
model_agreement) and at -40 and 125 C at 1.8 V and code 8 and at codes 0 and 15 (project
row model_temperature).

| corner | model (MHz) | circuit (MHz) | error (%) | worst of the four other points (%) |
|---|---|---|---|---|
| tt | 10.360 | 10.337 | 0.23 | 0.33 |
| ss | 8.330 | 8.317 | 0.15 | 0.25 |
| ff | 13.936 | 13.894 | 0.30 | 0.55 (-40 C) |
| sf | 10.336 | 10.315 | 0.20 | 0.32 |
| fs | 10.392 | 10.368 | 0.23 | 0.35 |

The mismatch term from the loads and capacitors alone is 0.087 % of f, against the 0.45 %
of the 30-sample run. The pair, tail and compensating-device mismatch, which the term
leaves out, carry the rest.

The model leaves out the converter's input capacitance, about 2 fF a follower by the
converter's sizing note. A planted fault (`tests/faults/large_follower.patch`) draws the
followers 20 by 4 um, and model_agreement then fails at every corner with 3.03 to 3.40 %
(the faults check of the run above).

## Trim residual between the corners

`make residual` runs the model bench at nine process corners at 1.8 V and 27 C, and
`sizing/trim_residual.py` interpolates k, R_L and C_N between them and picks the best code
at every point. Its record is the document "Trim residual between the corners". The model
agreed with the whole IP within 0.12 to 0.43 % at the nine corners' own conditions, and
within 0.60 % at the four further points of each.

| case | residual after trim |
|---|---|
| the five signoff corners, trim bench of the run above | 0.69 to 1.36 % |
| nine corners of the residual run, model | -2.19 to +2.91 % |
| worst between the corners, model | -3.22 % at code 12, resistors and capacitors high |

A die between the corners can therefore stay up to 3.2 % off after trim (3.1 % before the
compensation). The trim code's steps are equal in ohms and reach 6.2 % between codes 12
and 13, where the slow passives land. The design review's aim of about 2 % is not met, and
the pending list carries it.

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
| tt | 26.2 |
| ss | 32.2 |
| ff | 20.6 |
| sf | 26.3 |
| fs | 26.1 |

The estimate assumes the crossings of a period are independent, that noise below the
clock frequency moves whole periods and drops out, and that the balanced stage's noise
stands for the switching one. A seeded transient of the schematic ring at tt with white
noise currents sized from the same `.noise` read 45.3 to 49.0 ps over three seeds of 200
periods, 1.73 to 1.87 times the estimate. The estimate therefore reads low, by a factor
near 1.8 at tt. Flicker noise is in the estimate's band but not in the transient.

## Area

| block | area (um2) | source |
|---|---|---|
| whirl_core, drawn | 20219 | `signoff run signoff/core.toml`, whirl_core.area_um2 |
| whirl_bias | 1085, estimate | `python sizing/area_estimate.py` |
| whirl_opamp | 1811, estimate | `python sizing/area_estimate.py` |
| whirl_conv | 3280, estimate | `python sizing/area_estimate.py` |
| whirl_tempco | 1533, estimate | `python sizing/area_estimate.py` |
| whole IP | 27928, estimate | sum |

The estimate scales each undrawn block's device footprint by the drawn core's density,
2.50 times its own footprint. whirl_tempco's two resistors of 0.35 um width make most of
its footprint.

## Not met and not run

The plan aims at a temperature spread of at most 4 % at every corner. The run above gives
4.32 % at ss and 4.36 % at sf at code 8, which meets the stretch row's 8 % but not the
aim, and the pending list carries it. The note "Temperature compensation, the attempts"
records the five designs that were simulated.

The start-up, supply-step and jitter transient runs were made at tt only. The jitter
estimate was made at every corner but not checked by a transient away from tt. The bias,
op-amp, converter and whirl_tempco are not drawn, so their area is an estimate and their
wiring is the schematic's estimate. The crossing table has no mismatch, and the 200-sample
duty records of the document "Converter duty under mismatch" were made before the
compensation.
