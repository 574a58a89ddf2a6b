# Sizing tables

The ring is sized from two kinds of table, both written by the scripts in this folder from the kit's models with ngspice 45. The device tables give drain current, gm/ID, threshold, saturation voltage, output conductance and gate capacitance of nfet_01v8 and pfet_01v8 against VGS. The delay table fixes the factor k in T = 2 N k R_L C_N (N = 4) from transients of a four-stage ring built from kit devices, and gives the MIM size for 10.44 MHz.

Both scripts load `sky130A/libs.tech/combined/sky130.lib.spice`, which loads several times faster than the `libs.tech/ngspice` library.

## Device tables

`sweep_mos.py` sweeps a W = 10 um, nf = 1 device at L = 0.15, 0.25, 0.5, 1, 2 and 4 um. VGS runs from 0.2 to 1.8 V in 10 mV steps at VDS = 0.9 V with the bulk tied to the source, and the pfet is swept with negative voltages and tabulated in magnitudes. The junctions are given as 0.29 um of contacted diffusion (ad = as = 2.9 um2, pd = ps = 20.58 um). The tt, ss and ff corners are run at 27 C, and each device and corner gets its own file `tables/mos_<device>_<corner>.csv`.

| column | contents |
|---|---|
| L_um | drawn length |
| vgs_v | gate-source voltage |
| id_per_w_ua_um | drain current over drawn width |
| gm_id_per_v | gm / ID |
| vdsat_v | saturation voltage reported by the model |
| vth_v | threshold voltage reported by the model |
| gds_id_per_v | gds / ID |
| cgg_ff_per_um2 | gate capacitance over drawn W L |

ngspice reports cgg of a BSIM4 device without the overlap terms, so the table's gate capacitance is cgg + cgso + cgdo + cgbo. At L = 0.5 um and VGS = 0.8 V this sum (31.97 fF) agreed with the gate current of an AC run (31.82 fF).

Note that the 0.15 um nfet has a higher threshold than the 0.25 um one (0.726 against 0.665 V at tt), because the models carry a reverse short-channel effect. The ss and ff sections of the combined library move the transistors only.

## Ring delay table

`delay_table.py` builds each stage from two nfet_01v8 (W = 6 um, L = 0.15 um, one instance each), two res_high_po loads (w = 1.41 um) from vdd, one cap_mim_m3_1 from each output to vdd and an nfet_01v8 tail (W = 8 um, L = 2 um). The outputs of the fourth stage are crossed into the first. All devices have junction areas and perimeters.

The load length comes from two simulated lengths a load, because R is linear in l at fixed width. The length is then snapped to the 5 nm grid and simulated again, and the script stops if it misses the wanted R by more than 0.2 %. The snapped lengths land within 0.3 ohm.

The tail gate voltage comes from a DC sweep of a replica half-cell (one pair device with its gate at vdd, its load and a tail). The script picks the voltage at which the replica output sits 0.4 V below vdd, which sets every tail to 0.4 V / R_L as the product's replica loop does. The ring then runs with that voltage on its tails.

Each ring starts at its balanced operating point and is released by a 5 uA, 5 ns current pulse on one node. The transient runs for 2.5 us with a 0.2 ns maximum step. The period is the mean of the last six cycles of the fourth stage's differential output, taken between rising zero crossings, and the script stops if those cycles spread by more than 0.2 %. Rerunning the chosen ring at a 0.05 ns step and reltol = 1e-4 moved its period by 0.003 %.

The node capacitance is estimated at the balanced operating point. It adds to the MIM the gate of the next pair device (cgg and its overlaps), the drain junction and gate-drain overlap of the driving device, and the half of the load's poly-to-substrate capacitance that the model places at the node. Each term is counted once. Wires and the Miller multiplication of the overlaps are not included, and k_node absorbs them.

The MIM side for 10.44 MHz is found from a straight-line fit of period on C_MIM over the 20 kOhm rows. The side is snapped to the grid and simulated, and up to three secant steps follow until the ring lands within 0.1 % of 10.44 MHz. The simulated choice is a row of the table.

| column | contents |
|---|---|
| r_load_kohm | simulated load resistance at 27 C |
| load_length_um | res_high_po length at w = 1.41 um |
| mim_side_um | MIM side, square |
| c_mim_ff | MIM capacitance as read from the instance |
| c_node_ff | estimated total node capacitance |
| non_mim_pct | share of c_node_ff that is not MIM |
| tail_ua | tail current set by the replica sweep |
| swing_mv | peak-to-peak swing of one output |
| period_ns, freq_mhz | ring period and frequency |
| k_mim | T / (8 R_L C_MIM) |
| k_node | T / (8 R_L c_node) |

## Results

The figures below were printed by the run of `delay_table.py` that wrote the committed `tables/ring_delay_tt.csv` (tt, 1.8 V, 27 C). Its first verification transient at 21.765 um already landed within 0.1 %, so no secant step was needed.

| quantity at 20 kOhm | value |
|---|---|
| load length (w = 1.41 um) | 85.635 um, 20.0002 kOhm simulated |
| tail gate voltage | 0.7461 V for 20.00 uA |
| MIM side for 10.44 MHz | 21.765 um square |
| C_MIM | 960.5 fF |
| estimated node capacitance | 977.3 fF |
| share that is not MIM | 1.72 % (gate 6.47 fF, drain 3.78 fF, poly 6.55 fF) |
| simulated frequency | 10.4406 MHz (95.78 ns) |
| k for C_N = C_MIM | 0.623 |
| k for C_N = node total | 0.6125 |
| swing of one output | 306 mV peak to peak |

Over the whole grid k_node stays between 0.608 and 0.617. k_mim runs from 0.621 to 0.639 and rises at small MIM sides, where the fixed device and poly capacitance weighs more.

The ring switches hard, so k sits at the low end of the expected 0.61 to 0.785. The node capacitance for 10.44 MHz is therefore near the top of the planned 0.76 to 0.98 pF, and the MIM is 21.77 um square rather than 18 to 21 um. Each output swings about 306 mV and not the full 400 mV, because a node does not settle within a half period (R_L C_N is 19.5 ns against 47.9 ns). The converter and anything that assumes the swing should use the ring figure.

The pair (W = 6 um, L = 0.15 um) at 10 uA a side reads as follows.

| condition | VGS | gm/ID |
|---|---|---|
| device table, tt, 1.67 uA/um, VDS = 0.9 V, bulk at source | 0.626 V | 18.9 /V |
| device table, ss | 0.665 V | 19.3 /V |
| device table, ff | 0.589 V | 18.7 /V |
| ring at its balanced point, 9.93 uA a side, source 0.86 V above bulk | 0.744 V | 20.1 /V |

## Rerunning

From the repository root:

```
python3 sizing/sweep_mos.py
python3 sizing/delay_table.py
```

Each script takes `--run-dir DIR` to keep its decks, logs and raw data, and otherwise works in a new temporary folder. `PDK_ROOT` defaults to `/opt/pdk`. Both run at most two ngspice processes at a time, each on one thread. On an 8-core machine shared with other jobs, `sweep_mos.py` took 14 to 22 s and `delay_table.py` 40 to 50 s.

A script exits non-zero with a message naming the deck when ngspice fails, when a printed value or a data file is missing or not finite, or when a ring does not settle. It writes no table in that case.

## Trim step table

`trim_table.py` runs the whole IP once per trim code, 0 to 15, at 1.8 V and 27 C, and writes `tables/trim_steps_<corner>.csv`. Each run is the deck of `benches/osc.sp` with `.param code=N`. It carries the same model lines, option line and ngspice settings as a signoff run of the osc bench, including the options under `[spice]` in `signoff/whirl.toml`. Gear integration, which that file sets, moved the frequency at code 8 by about 0.2 % against the default method. The frequency is measured by `whirl.waveform.clock_figures`, as in the osc bench. Because every run is a transient of the whole circuit, the steps include the capacitance of each switch and tap.

The tt, sf and fs runs load their section of the combined library. The library has no section that pairs a slow or fast process with high or low resistors and capacitors, so for ss and ff the script copies the process section and swaps in the `res_high__cap_high` or `res_low__cap_low` files. Both stay at 1.8 V and 27 C, unlike the signoff corners of the same names.

The load resistance comes from an operating point of sixteen whirl_load instances, one for each code, with the trim_n pins driven and each output held 0.4 V below vdd. The replica loop holds its own load at that drop at every code. A 20 uA sink in place of the held output changes the values by up to 0.2 %, because the switches then see other voltages.

| column | contents |
|---|---|
| code | trim code |
| r_load_ohm | resistance of one whirl_load at a 0.4 V drop |
| r_ratio | r_load_ohm over its value at code 8 |
| freq_mhz | clock frequency of the whole IP |
| step_pct | frequency change from the code below, empty at code 0 |

### Results

The committed `tables/trim_steps_tt.csv`, from the schematic core with no wire loads and with its pair and tail devices written as their drawn fingers, reads as follows.

| code | R_L / R_L(8) | frequency (MHz) | step (%) |
|---|---|---|---|
| 0 | 1.3562 | 7.8802 |  |
| 1 | 1.3121 | 8.1281 | 3.15 |
| 2 | 1.2676 | 8.4101 | 3.47 |
| 3 | 1.2234 | 8.6954 | 3.39 |
| 4 | 1.1784 | 9.0445 | 4.01 |
| 5 | 1.1337 | 9.3817 | 3.73 |
| 6 | 1.0890 | 9.7606 | 4.04 |
| 7 | 1.0441 | 10.1581 | 4.07 |
| 8 | 1.0000 | 10.6603 | 4.94 |
| 9 | 0.9544 | 11.1496 | 4.59 |
| 10 | 0.9092 | 11.6948 | 4.89 |
| 11 | 0.8632 | 12.2957 | 5.14 |
| 12 | 0.8198 | 12.9481 | 5.31 |
| 13 | 0.7730 | 13.7065 | 5.86 |
| 14 | 0.7275 | 14.5425 | 6.10 |
| 15 | 0.6800 | 15.5262 | 6.76 |

R_L runs from 13.59 kOhm at code 15 to 27.10 kOhm at code 0. Every step is positive, so the code has no reversal. The steps grow from 3.15 % to 6.76 % with the code, because the unit is a fixed resistance while R_L falls with the code. The step from 7 to 8 is larger than the steps on either side, as bit 3 takes over from bits 0 to 2. Code 8 runs at 10.660 MHz here, above the target, because the node capacitor leaves room for the drawn wiring. `tables/trim_steps_tt_extracted.csv` holds the same table on the extracted core, and the document "Trim span of the load" reads it.

The corner tables below were run with `--corner` on an earlier schematic (21.7 um node capacitor, the first converter), and they are not kept in the repository. The trim row of `signoff/whirl.toml` now gives the corners' landing codes on the extracted core.

| corner | code 0 (MHz) | code 8 (MHz) | code 15 (MHz) | nearest code | its frequency (MHz) | error (%) |
|---|---|---|---|---|---|---|
| tt | 7.697 | 10.407 | 15.158 | 8 | 10.407 | -0.32 |
| ss, res and cap high | 5.952 | 8.058 | 11.783 | 13 | 10.384 | -0.54 |
| ff, res and cap low | 10.378 | 14.013 | 20.277 | 0 | 10.378 | -0.59 |
| sf | 7.715 | 10.427 | 15.052 | 8 | 10.427 | -0.12 |
| fs | 7.679 | 10.387 | 15.240 | 8 | 10.387 | -0.51 |

### Rerunning the step table

```
python3 sizing/trim_table.py
python3 sizing/trim_table.py --corner ss
python3 sizing/trim_table.py --core build/extracted/whirl_core.spice
```

`--core` takes the netlist that `signoff extract signoff/core.toml whirl_core` writes after `make layout`, and puts it in place of the schematic core in a copy of whirl_top.

The script takes `--run-dir DIR` like the others and uses the same limits of two ngspice processes on one thread each. One corner took 141 to 194 s. It exits non-zero and writes no table when ngspice fails, when a waveform or printed value is missing, when the clock is not steady, when the supply or a trim pin ends at the wrong level, or when a cell, a bench file or the signoff configuration changes while the runs are going.

## Datasheet benches

`datasheet.toml` includes `signoff/whirl.toml` and adds two benches at code 8 for datasheet figures that no row holds. `signoff sim` runs a bench that no row uses, so the file has no rows of its own. Both benches measure the clock from its rising edges at half the supply, with `whirl/response.py`, and fail when a measure can't be made.

`wake` ramps the supply from 0 V in 0.5 us with the sources and load of the osc bench. The start-up time runs from the end of the ramp, where the supply reaches 99.9 % of its level, to the start of the first period from which every later one stays within 1 % of the final period. The final period is the mean over the whole periods in the last 40 % of a 5 us record, and its frequency is printed too.

`step` holds the supply at 1.8 V and steps it up by 100 mV at 3 us and back down at 6 us, with 10 ns edges. The reference and trim pins follow the supply, and the clock load keeps its own steady supply. Each settled period is the mean over the last 40 % of the time before a step or the end of the record, and the bench fails if any period there lies 0.5 % from that mean. For each step the bench prints the largest change of a period from the settled period before it, the number of periods before the period stays within 0.5 % of its new settled value, and the shift between the two settled periods.

Both decks run at a 0.2 ns time step. At the 1 ns step of the osc bench, single periods spread by about 0.25 %, and the clock runs 0.24 % slower (10.4643 MHz in the osc bench of the full run against 10.4893 MHz settled in wake).

| figure at tt | value |
|---|---|
| start-up time after the ramp (us) | 0.289 |
| settled frequency in wake (MHz) | 10.489 |
| largest period change after the step up (%) | -3.51 |
| periods until within 0.5 % after the step up | 2 |
| period shift after the step up (%) | -0.231 |
| largest period change after the step down (%) | +4.96 |
| periods until within 0.5 % after the step down | 2 |
| period shift after the step down (%) | +0.231 |

The figures come from `signoff sim sizing/datasheet.toml wake step --corner tt -j 2 --out build/datasheet`, with the extracted core and the other blocks as schematics. In the wake run the first two periods after the ramp were 5.5 % long and 1.5 % short, and the third was already within 0.13 % of the final period.

## Jitter transient

`jitter_transient.py` checks the period-jitter estimate of `whirl/jitter.py` against a seeded transient of the ring. It takes the header of a corner (the model, option, temperature and `.param vdd` lines of a signoff run deck) and runs six decks in one folder, one after the other on one thread.

| deck | what it gives |
|---|---|
| replica_op | vtail of the replica loop at vref = vdd - 0.4 V |
| resistor_noise, stage_noise | the estimate's checks and the stage's differential noise density |
| node_impedance | the differential impedance seen by a current into one output of the stage |
| ring_quiet | period, differential slew at every crossing and the numerical floor, without noise |
| ring_noisy | period sigma over 200 periods with a trrandom current on each of the eight nodes |

The node current is white in the band of the estimate, sized so that each stage sees the estimate's in-band differential noise. The estimate is made with the noiseless ring's own period and slew. The document "Period-jitter estimate" gives the results at tt.

```
python3 sizing/jitter_transient.py HEADER --run-dir build/jitter_transient/seed1 --seed 1
python3 sizing/jitter_plot.py build/run/tt --lower 10.44e6 --upper 1.03936e9 --title "One stage at its crossing, tt, code 8"
```

One seed took about 5 minutes with three seeds running side by side. `jitter_plot.py` draws `doc/jitter_density.png` from the folder of a `python -m whirl.jitter` run.

## Mismatch record and shares of the gate line

`mismatch.toml` includes `signoff/whirl.toml` and adds the project row that holds the clock's sigma under mismatch to 0.5 % of the mean at ss and ff. `make mismatch` runs it on the extracted blocks and `mismatch_record.py` writes `doc/frequency_mismatch.md` from that run.

`mismatch_shares.py` splits the spread of the compensation's gate line `vcomp` between groups of devices. It takes the operating point of the schematic IP at one corner for a number of seeds, with the same model lines and option line as a signoff run and `MC_MM_SWITCH` set. The first pass keeps every device's mismatch. Each further pass keeps only one group's, by giving every other fet and res_high_po strip `mult=1e12`, which divides its draw by 10^6 and changes nothing else in the kit's models. The sigma of `vcomp` becomes a share of the clock's sigma through the slope of two transients of the whole IP whose core sees the line 5 mV apart. Capacitors keep their mismatch, which does not reach an operating point.

```
python3 sizing/mismatch_shares.py --corner ff --samples 100
```

It runs three ngspice processes side by side, each on one thread, and keeps its decks and logs in `build/mismatch_shares/`.
