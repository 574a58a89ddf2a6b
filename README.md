# whirl-clock

whirl-clock is a 10.44 MHz clock oscillator IP for SKY130 digital logic. Four NMOS
differential pairs with res_high_po loads and cap_mim_m3_1 node capacitors form a ring.
A replica-bias loop holds a copy of one stage's conducting half at `vref`, 0.4 V below
vdd, and sets every tail current from it. The stage delay then follows the load
resistance and the node capacitance, not the supply. The converter follows the last
stage's two outputs, couples each through a MIM so that it is compared about its own mean,
and a symmetric OTA turns the small swing into a CMOS clock. A static 4-bit code trims
all nine loads together. Each load has a PMOS in parallel, just above its threshold,
whose gate line whirl_tempco holds at 0.9 of a diode's VSG. The device turns on harder as
its threshold falls with temperature, which cancels the rise of the resistor and of the
ring constant, and the diode's current comes from the tail mirror, so the device follows
the trim code with no switches of its own.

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

| pin of whirl_top | kind | range |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, -40 to 125 C |
| vss | ground | 0 V |
| vref | analog input, a gate only | vdd - 0.4 V, from the user |
| trim0 to trim3 | static CMOS inputs | code 8 is nominal, higher codes run faster |
| clk | CMOS output | one sky130_fd_sc_hd__clkbuf_4 plus 20 fF |

## Results

Every block is drawn (`make layout`). Every figure of the first table comes from the five
blocks' extracted netlists (capacitance only), joined by whirl_top's schematic. The table
was made by one `signoff run signoff/whirl.toml`, run by `make signoff`, which ended in
SIGNOFF PASS. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff
(1.98 V, 125 C, res and cap low), sf and fs (1.8 V, 27 C). The frequency and power away
from tt are the osc bench's own figures, shown for reference.

| figure | specification | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| frequency at code 8 (MHz) | 10.13 to 10.75 at tt | 10.364 | 8.327 | 13.993 | 10.339 | 10.396 |
| supply spread, -40 C / 125 C (%) | at most 2 | 0.92 / 0.94 | 0.79 / 0.86 | 1.08 / 1.17 | 0.95 / 1.08 | 0.88 / 0.90 |
| temperature spread at code 8 (%) | at most 20 (stretch 8) | 3.31 | 4.03 | 2.61 | 4.02 | 2.73 |
| temperature spread at code 0 / 15 (%) | project row, at most 8 | 6.46 / 4.83 | 7.31 / 3.53 | 5.35 / 6.74 | 7.33 / 3.93 | 5.41 / 6.07 |
| error after trim (%) and code | at most 2 | 0.73 at 8 | 1.66 at 13 | 1.08 at 1 | 0.97 at 8 | 0.42 at 8 |
| duty cycle (%) | 45 to 55 | 50.1 | 49.8 | 50.8 | 50.0 | 50.4 |
| output swing (% of vdd) | at least 90 | 101.8 | 102.6 | 102.1 | 102.0 | 101.9 |
| supply power (uW) | at most 350 at tt | 299.1 | 216.0 | 450.7 | 297.9 | 300.5 |
| loop phase margin, worst of codes 0, 8, 15 (deg) | at least 45 | 65.9 | 61.9 | 73.1 | 65.3 | 66.5 |
| bias start-up ratio, 1 us and 1 ms ramps | 0.95 to 1.05 | 1.000 | 0.9997 | 1.000 | 0.9999 | 1.000 |
| model against the circuit (%) | at most 2 | 0.12 | 0.06 | 0.20 | 0.11 | 0.15 |
| model at -40 and 125 C and codes 0 and 15, worst (%) | project row, at most 2 | 0.24 | 0.17 | 0.44 | 0.22 | 0.26 |
| period-jitter estimate (ps) | none, an estimate | 26.1 | 32.2 | 20.5 | 26.2 | 26.0 |

Under mismatch at tt (30 fixed-seed samples, same run) the frequency sigma is 0.34 % of
the mean, against the specification's 1 %, and the duty cycle runs from 48.75 to 51.95 %
(the project's row `duty_mismatch`, 45 to 55 %). At tt and 125 C the clock runs at
10.391 MHz (the project's row `freq_hot`, held to the window of freq_typ). The trim search
runs at 1.8 V and 27 C at each corner, so its column shows the process and the passives
alone. Before compensation the temperature spread was 12.85 to 13.14 % at code 8, and the
compensation added 22.5 uW at tt when it was built (both from the full runs of that design,
with the core alone extracted). whirl_tempco draws 4.9 uA (8.8 uW, from a one-off
operating point of the schematic replica loop at tt whose deck is not kept), and the rest is the tail current that the compensating
devices' share of each load adds.

whirl_top's schematic joins the blocks with ideal wires, so the table above leaves out the
wiring between them. `signoff run signoff/top.toml` extracts the whole IP with that wiring
and simulates it at tt. Each block has a configuration of its own, with that block
extracted and the others as schematics. The figures below come from the runs that `make
signoff` made along with the table's.

| drawn | figure | run |
|---|---|---|
| whirl_top, area (whirl_top.area_um2) | 26467 um2 (95.68 x 276.64 um), against the plan's 30,000 | `signoff run signoff/top.toml` |
| whirl_top, wiring capacitance (whirl_top.wiring_fF) | 1284.1 fF | `signoff run signoff/top.toml` |
| whirl_top, frequency at code 8 and tt, extracted with its wiring (freq_typ_drawn) | 10.3419 MHz | `signoff run signoff/top.toml` |
| whirl_top, vbn and vtail wiring (vbn_wiring, vtail_wiring, at most 50 fF) | 34.21 and 36.90 fF | `signoff run signoff/top.toml` |
| whirl_core, area and wiring | 20219 um2, 951.0 fF | `signoff run signoff/core.toml` |
| whirl_core, frequency at code 8 and tt, the other blocks as schematics (freq_typ) | 10.3680 MHz | `signoff run signoff/core.toml` |
| whirl_bias, area and wiring, start-up ratio | 763 um2, 79.4 fF, 0.9997 to 1.000 | `signoff run signoff/bias.toml` |
| whirl_opamp, area and wiring, worst loop phase margin | 919 um2, 56.9 fF, 66.8 deg at ss and code 0 | `signoff run signoff/opamp.toml` |
| whirl_conv, area and wiring, duty cycle, input capacitance | 1080 um2, 100.5 fF, 49.78 to 50.78 %, 2.69 fF | `signoff run signoff/conv.toml` |
| whirl_tempco, area and wiring, temperature spread at tt | 550 um2, 24.8 fF, 3.36 % | `signoff run signoff/tempco.toml` |
| drc (Magic and KLayout), lvs (netgen), pex, and the LEF of whirl_top | pass in every configuration | the same runs |

The [datasheet](doc/datasheet.md) gives every row with its minimum and maximum over the
corners, the curves (the temperature curve with the compensation on and off), the
frequency model, the trim residual between the corners, the start-up and supply-step
response, the period-jitter estimate and the area. More figures stand in doc/. "Crossing
runs" has osc, loop and startup at 24 crossings and the temperature spread of seven
corners at 1.62 and 1.98 V, all made with the core alone extracted (`make crossings`).
"Temperature compensation, the attempts" records the five designs that were simulated.
"Trim span of the load" has the step table over all sixteen codes. "Layout of whirl_top
and its blocks" and "Layout of whirl_core" give the floorplans and the matching. "Converter duty under mismatch" has 200-sample records at tt
made before the compensation (duty sigma 0.59 and 0.62 points on the schematic and the
extracted core). "Period-jitter estimate" checks the estimate against a seeded transient.
`signoff/pending` lists the items still open: the design review's trim-step aim, the
plan's aim of 4 % for the temperature spread (missed at ss and sf), and one crossing where
code 0 passes 8 %.

## Views

| view | file | made by |
|---|---|---|
| layout | `build/gds/whirl_top.gds`, with each block's own GDS beside it | `make layout`, from the scripts in `layout/` |
| LEF | `build/lef/whirl_top.lef`, the size, each pin on met3 and obstructions over the rest | `make layout`, by `views/lef.py` from the GDS, checked by `signoff run signoff/top.toml` |
| SPICE | `cells/whirl_top.spice` and the block files it includes | written by hand |
| Verilog, behavioural | `views/whirl_top.v`, with vdd and vss behind `USE_POWER_PINS` | `make views`, by `views/verilog.py` from the model bench at tt of the last full run |

The Verilog view toggles clk at the model's frequency for the code on trim0 to trim3, at
1.8 V and 27 C. Compiled with `USE_POWER_PINS`, it holds clk low while vdd is not 1 or vss
is not 0. A trim bit that is unknown stops the clock where it stands. Its half periods come from `views/model_tt.txt`, the parameters that the model
bench of `signoff run signoff/whirl.toml` fitted at tt, which the generator copies there.
Code 8 runs at 10.3767 MHz in the view, against 10.364 MHz for the whole IP in the same
run. `tests/test_views.py` simulates the view in Icarus Verilog at codes 0, 8 and 15 and
compares each period with the model's, and checks that the clock stays low without power.

## Use

Two commands do all the set-up on a new machine. `make osc` runs the whole oscillator at
tt and prints its frequency, duty cycle, swing and power. `make check` is the test
command. It runs the pytest cases, draws every block and whirl_top, then runs `signoff run`
on every configuration in `signoff/` side by side (`whirl.toml` for the locked rows,
`top.toml` for whirl_top, and `bias.toml`, `opamp.toml`, `conv.toml`, `tempco.toml` and
`core.toml` for the blocks), prints each run's report and time from `build/logs/`, and
prints `signoff/pending`. The first target that runs Python makes the environment in
`.venv` from `requirements.txt`, and the Makefile puts it first on PATH, so signoff's post
lines and command benches use it too. A full `.ci/run` took 17.4 minutes on 8 cores, from
a clean clone with an empty HOME and a bare environment. Its configurations ran side by side
and took, by their logs, 1010 s for `whirl.toml`, 166 s for `tempco.toml`, 69 s for
`top.toml`, 61 s for `core.toml`, 52 s for `conv.toml`, 22 s for `opamp.toml` and 14 s for
`bias.toml`.

`make layout` writes every block and whirl_top to `build/gds/` and the LEF to
`build/lef/`, and `make plot` draws `doc/whirl_top.png` and `doc/whirl_core.png`.

`make tables` rebuilds the sizing tables in `sizing/tables/` from the kit,
`make crossings` writes the crossing table with the temperature spread of every corner at
1.62 and 1.98 V, and `make residual` runs the model bench at nine process corners and
writes the document "Trim residual between the corners". CI runs none of them.

`make datasheet` draws the datasheet plots `doc/datasheet_*.png` from the last full run in
`build/signoff/whirl` and the model of `build/residual`, and prints the figures that they
were drawn from. It starts no simulation and fails when either run is missing. The
start-up and supply-step benches of `sizing/datasheet.toml` run with
`signoff sim sizing/datasheet.toml wake step --corner tt -j 2 --out build/datasheet`,
and the supply-step plot is added when that folder exists. The temperature plot adds the
curves with the compensating devices held off when `build/datasheet_off` holds a run of
`signoff sim sizing/datasheet.toml temp_off --corner tt,ss,ff,sf,fs --at vdd=1.8 --at
temp=27 -j 5 --out build/datasheet_off`.

## Tools

The project needs ngspice 45, Magic, netgen, KLayout, Icarus Verilog, the sky130A kit under
`$PDK_ROOT`, make, patch, Python 3 with its venv module, and `signoff`, the project's
sign-off command. The Makefile installs numpy, matplotlib, pytest and gdstk from PyPI into
`.venv`, and `.ci/run` installs make, patch and python3-venv from Debian when they are
missing. Only the last line of a
`signoff run` decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`.

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, their shared sources, the trim search and the model bench |
| whirl/ | the frequency model, the jitter estimate and the measurement code that reads ngspice output |
| sizing/ | sweeps of the kit into gm/ID, delay and trim tables, and the tables |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| layout/ | one gdstk script a block, the shared primitives, whirl_top's assembly and the plot |
| views/ | the LEF writer, the Verilog view and its generator |
| doc/ | the datasheet with its plots and their script, the design review table, block notes, the layout and design failure notes |
