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
Their conductance is 2.5 % of the resistor's at ss and -40 C, 7.9 % at tt and 27 C, and
23 % at ff and 125 C (the model benches of the full run below). Since
the diode's current is a copy of the tail current, which the replica loop sets in
proportion to the load's conductance, the devices follow the trim code with no switches of
their own (5.1 % of the resistor's conductance at code 0, 7.9 % at code 8 and 11.9 % at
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
| whirl_bias | beta-multiplier bias with start-up | drawn, checked by `signoff run signoff/bias.toml` |
| whirl_opamp | two-stage Miller op-amp of the replica loop | drawn, checked by `signoff run signoff/opamp.toml` |
| whirl_conv | followers, MIM coupling, symmetric OTA and buffer | drawn, checked by `signoff run signoff/conv.toml` |
| whirl_tempco | gate line of the compensating devices, from a mirror of the tail current | drawn, checked by `signoff run signoff/tempco.toml` |
| whirl_top | the five blocks placed and wired | drawn, checked by `signoff run signoff/top.toml` |

## Pins

| pin of whirl_top | kind | range |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | 0 V |
| vref | analog input, a gate only | vdd - 0.4 V, from the user. Every figure holds at exactly that drop, fed through 10 kOhm as in the benches. The clock follows the drop vdd - vref, so a drop that moves with supply or temperature adds to those spreads. |
| trim0 to trim3 | static CMOS inputs | code 8 is nominal, higher codes run faster |
| clk | CMOS output | one sky130_fd_sc_hd__clkbuf_4 and 20 fF |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| reference | exactly vdd - 0.4 V through 10 kOhm, as in the benches, for every figure. The clock follows the drop vdd - vref, so a drop that changes with supply or temperature adds to the supply and temperature spreads. |
| trim code | 0 to 15, held static while the clock runs |
| clock load | one clkbuf_4 driving four dfxtp_1 clock pins |

The corners of the results are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and
capacitors high), ff (1.98 V, 125 C, resistors and capacitors low), sf and fs (1.8 V,
27 C).

## Results

Every figure in this table comes from one run, `signoff run signoff/whirl.toml` (run by
`make signoff`), which ended in SIGNOFF PASS, with all five blocks extracted (capacitance
only). The minimum and maximum are over the five corners, and the corner that gives each
is in brackets. Rows that the specification sets at tt alone have one figure. The wiring
between the blocks is not in this run, since whirl_top's schematic joins the extracted
blocks with ideal wires. `signoff run signoff/top.toml` simulates the whole IP extracted
with that wiring, and the README gives its frequency at code 8 and tt.

<!-- table results, written by doc/figures.py from build/signoff -->
| row | specification | minimum | typical (tt) | maximum | status |
|---|---|---|---|---|---|
| frequency at code 8 (MHz) | 10.13 to 10.75 at tt |  | 10.361 |  | met |
| supply spread at -40 C (%) | at most 2 | 0.79 (ss) | 0.91 | 1.07 (ff) | met |
| supply spread at 125 C (%) | at most 2 | 0.84 (ss) | 1.01 | 1.18 (ff) | met |
| temperature spread (%) | at most 20 | 2.60 (ff) | 3.29 | 4.04 (sf) | met |
| temperature spread, stretch (%) | at most 8 | 2.60 (ff) | 3.29 | 4.04 (sf) | met |
| temperature spread at code 0 (%) | at most 8, project row | 5.36 (ff) | 6.46 | 7.33 (sf) | met |
| temperature spread at code 15 (%) | at most 8, project row | 3.53 (ss) | 4.83 | 6.74 (ff) | met |
| error after trim at 1.8 V, 27 C (%) | at most 2 | 0.42 (fs) | 0.75 | 1.67 (ss) | met |
| frequency sigma over mean, 30 samples | at most 0.01 at tt |  | 0.0038 |  | met |
| duty cycle (%) | 45 to 55 | 49.78 (ss) | 50.18 | 50.79 (ff) | met |
| duty cycle over 30 samples at tt (%) | 45 to 55, project row | 49.09 |  | 51.69 | met |
| supply power (uW) | at most 350 at tt |  | 299.1 |  | met |
| frequency at 125 C, code 8, 1.8 V (MHz) | 10.13 to 10.75 at tt, project row |  | 10.387 |  | met |
| output swing (% of vdd) | at least 90 | 101.83 (fs) | 101.91 | 102.58 (ss) | met |
| loop phase margin, code 0 (deg) | at least 45 | 60.0 (ss) | 64.0 | 71.2 (ff) | met |
| loop phase margin, code 8 (deg) | at least 45 | 67.5 (ss) | 71.4 | 78.8 (ff) | met |
| loop phase margin, code 15 (deg) | at least 45 | 73.8 (ss) | 78.1 | 86.2 (ff) | met |
| bias start-up ratio, 1 us ramp | 0.95 to 1.05 | 0.9997 (ss) | 1.0000 | 1.0000 (ff) | met |
| bias start-up ratio, 1 ms ramp | 0.95 to 1.05 | 0.9997 (ss) | 1.0000 | 1.0000 (ff) | met |
| model against the circuit (%) | at most 2 | 0.06 (ss) | 0.15 | 0.21 (ff) | met |
| model at -40 and 125 C and codes 0 and 15, worst (%) | at most 2, project row | 0.19 (ss) | 0.26 | 0.44 (ff) | met |
| shortest period after start-up over settled | at least 0.9, project row | 0.9998 (ff) | 0.9998 | 0.9999 (ss) | met |
<!-- end of table -->

Before compensation, in the full run of that design with the core alone extracted, the same
rows read 12.85 to 13.14 % for the temperature spread, 275.7 uW at tt, 66.1 degrees for the
worst phase margin and 0.31 % for the frequency sigma. A planted fault (`tests/faults/ring_compensation_open.patch`) leaves out the via that joins
each ring load's compensating device to its node, and the clock then runs below the
window of freq_hot at tt and 125 C, which that project row catches (the faults check of
the same run gives the figure). In
the full run that first had the compensation, also with the core alone extracted, it added
22.5 uW at tt (298.2 against 275.7 uW). whirl_tempco draws 4.9 uA of it (a one-off operating
point of the schematic replica loop at tt, whose deck is not kept), and the rest is the tail current that the devices' share of
each load adds. In that run the worst phase margin fell by 5.6 degrees, at ss and code 0,
and the frequency sigma rose from 0.31 to 0.45 %. The model's mismatch
term, which counts the resistors and the MIMs alone, leaves the devices' threshold mismatch
out.

The same run gives these figures of the osc and trim benches at each corner. The
specification holds frequency and power at tt only, and the trim takes up the other
corners.

<!-- table corners, written by doc/figures.py from build/signoff -->
| corner | frequency at code 8 (MHz) | power (uW) | untrimmed (%) | trim code |
|---|---|---|---|---|
| tt | 10.361 | 299.1 | -0.75 | 8 |
| ss | 8.327 | 216.0 | -22.19 | 13 |
| ff | 13.993 | 450.5 | +31.46 | 1 |
| sf | 10.338 | 297.9 | -0.98 | 8 |
| fs | 10.396 | 300.4 | -0.42 | 8 |
<!-- end of table -->

The osc bench limits its time step to 1 ns, and the wake bench, at 0.2 ns, reads the clock
a little faster (its frequency at each corner is in the wake run's post log).

## Curves

`make datasheet` draws these plots with `doc/datasheet.py` from the run above, from the
model benches of `make residual` and from the benches of `sizing/datasheet.toml`. All come
from the five blocks extracted. The supply, mismatch and step plots come from the current
design. The temperature and trim plots were drawn from the full run before whirl_tempco
gained its start-up hold, which moved the frequency at code 8 by at most 0.03 % at any
corner, and have not been redrawn, since their dashed curves and model lines need the
runs of `sizing/datasheet.toml temp_off` and `make residual` again.

![Frequency against supply at code 8, both temperature ends, five corners](datasheet_supply.png)

![Frequency against temperature at code 8 and 1.8 V, five corners, with the compensation on and off](datasheet_temperature.png)

The temperature plot shows each corner against its own 27 C frequency. The solid lines are
the temp bench of the run above. The dashed lines are the same IP with the compensating
devices held off (vcomp on vdd), from `signoff sim sizing/datasheet.toml temp_off --corner
tt,ss,ff,sf,fs --at vdd=1.8 --at temp=27 -j 5 --out build/datasheet_off`, which gives a
spread of 12.92 to 13.23 % against the 12.85 to 13.14 % of the core before the devices
were drawn.

![Frequency against trim code at 1.8 V and 27 C, the trim searches and the model](datasheet_trim.png)

The points of the trim plot are the codes that each trim search of the run above tried.
The lines are the model at 1.8 V and 27 C from the residual run of `make residual`
(`signoff sim sizing/residual.toml model`), at tt, ss with resistors and capacitors high,
and ff with them low.

![Frequency and duty cycle over 30 mismatch samples at tt](datasheet_mismatch.png)

![Clock period through a 100 mV supply step at tt](datasheet_step.png)

![Drawn whirl_top](whirl_top.png)

`make plot` draws whirl_top and the core from the GDS that `make layout` writes.

## Start-up and supply step

These come from `signoff sim sizing/datasheet.toml wake step --corner tt -j 2 --out build/datasheet`,
at code 8 with the five blocks extracted. The row wake_first_period of `signoff/whirl.toml`
holds the shortest period at every corner. The step bench raises the supply by 100 mV with a
10 ns edge at 3 us and lowers it the same way at 6 us, so each edge lands at one point of the
clock period. An edge landing elsewhere in the period can shorten one period after the step
up, or lengthen one after the step down, by more than the table gives.

| figure | tt |
|---|---|
| start-up time after a 0.5 us supply ramp, to the first period that stays within 1 % (us) | 0.47 |
| shortest period from the first whole one after the first rising edge, over the settled period | 0.9998 |
| largest period change after a 100 mV step up (%) | -3.50 |
| periods until within 0.5 % after the step up | 2 |
| steady period shift after the step up (%) | -0.24 |
| largest period change after the step back down (%) | +4.75 |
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
| tt | 0.595 | 6.43e-4 | 19.98 | 4.78e-4 | 3.95 | 1.16e-2 |
| ss | 0.609 | 6.27e-4 | 22.57 | 4.76e-4 | 3.11 | 1.18e-2 |
| ff | 0.577 | 6.50e-4 | 17.19 | 4.77e-4 | 5.16 | 1.14e-2 |
| sf | 0.592 | 6.42e-4 | 19.99 | 4.77e-4 | 3.60 | 1.17e-2 |
| fs | 0.598 | 6.42e-4 | 19.97 | 4.79e-4 | 4.34 | 1.14e-2 |

k, the resistor and the device's conductance all rise with temperature. The device's rises
about 25 times faster than the resistor's, and its share of the load goes from 2.5 % at
ss and -40 C to 23 % at ff and 125 C, which cancels the rise of k and R_L.

The bench compares the model with the whole IP at the corner's own conditions (row
model_agreement) and at -40 and 125 C at 1.8 V and code 8 and at codes 0 and 15 (project
row model_temperature).

| corner | model (MHz) | circuit (MHz) | error (%) | worst of the four other points (%) |
|---|---|---|---|---|
| tt | 10.377 | 10.364 | 0.12 | 0.24 (code 0) |
| ss | 8.332 | 8.327 | 0.06 | 0.17 (code 0) |
| ff | 14.022 | 13.993 | 0.20 | 0.44 (-40 C) |
| sf | 10.350 | 10.339 | 0.11 | 0.22 (code 0) |
| fs | 10.411 | 10.396 | 0.15 | 0.26 (code 0) |

The mismatch term from the loads and capacitors alone is 0.087 % of f, against the 0.34 %
of the 30-sample run. The pair, tail and compensating-device mismatch, which the term
leaves out, carry the rest.

The model leaves out the converter's input capacitance, 2.69 fF at inp and 2.63 fF at inn
on the extracted converter at tt (rows input_capacitance and input_capacitance_n of
`signoff run signoff/conv.toml`, at most 10 fF each, from an AC run of the converter
alone). A planted fault (`tests/faults/large_follower.patch`) draws the followers 20 by
4 um, and the input then reads 115.6 fF, which that row catches (the faults check of the
same run). Before the converter was drawn the fault ran on the model bench, where
model_agreement failed at every corner with 3.03 to 3.40 %, at a cost of about 8 minutes
of CI.

## Trim residual between the corners

`make residual` runs the model bench at nine process corners at 1.8 V and 27 C, and
`sizing/trim_residual.py` interpolates k, R_L and C_N between them and picks the best code
at every point. Its record is the document "Trim residual between the corners". The model
agreed with the whole IP within 0.04 to 0.34 % at the nine corners' own conditions, and
within 0.49 % at the four further points of each.

| case | residual after trim |
|---|---|
| the five signoff corners, trim bench of the run above | 0.42 to 1.66 % |
| nine corners of the residual run, model | -1.94 to +3.18 % |
| worst between the corners, model | -3.24 % at code 12, resistors and capacitors high |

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
| tt | 26.1 |
| ss | 32.2 |
| ff | 20.5 |
| sf | 26.2 |
| fs | 26.0 |

The estimate assumes the crossings of a period are independent, that noise below the
clock frequency moves whole periods and drops out, and that the balanced stage's noise
stands for the switching one. A seeded transient of the schematic ring at tt with white
noise currents sized from the same `.noise` read 45.3 to 49.0 ps over three seeds of 200
periods, 1.74 to 1.88 times the estimate. The estimate therefore reads low, by a factor
near 1.8 at tt. Flicker noise is in the estimate's band but not in the transient.

## Area

Every area is the drawn one, as signoff's lvs reports it for each cell (CELL.area_um2).
whirl_top's is its bounding box, with the channel between the core and the row of blocks.

| block | area (um2) | run |
|---|---|---|
| whirl_core | 20219 | `signoff run signoff/core.toml` |
| whirl_bias | 763 | `signoff run signoff/bias.toml` |
| whirl_opamp | 919 | `signoff run signoff/opamp.toml` |
| whirl_conv | 1080 | `signoff run signoff/conv.toml` |
| whirl_tempco | 550 | `signoff run signoff/tempco.toml` |
| whirl_top, the whole IP | 26467 (95.68 x 276.64 um), against the plan's 30,000 | `signoff run signoff/top.toml` |

The document "Layout of whirl_top and its blocks" gives the floorplan and each block's
matching.

## Not met and not run

The plan aims at a temperature spread of at most 4 % at every corner. The run above gives
4.03 % at ss and 4.02 % at sf at code 8, which meets the stretch row's 8 % but not the
aim, and the pending list carries it. The note "Temperature compensation, the attempts"
records the five designs that were simulated.

The start-up, supply-step and jitter transient runs were made at tt only. The jitter
estimate was made at every corner but not checked by a transient away from tt. The locked
rows simulate the five blocks extracted but not the wiring between them, which only the
frequency row of `signoff/top.toml` sees, at tt. The crossing table was made with the core
alone extracted and has no mismatch, and the 200-sample duty records of the document
"Converter duty under mismatch" were made before the compensation.
