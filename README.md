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
| vref | analog input, a gate only | vdd - 0.4 V, from the user. Every figure holds at exactly that drop, fed through 10 kOhm as in the benches. The clock follows the drop vdd - vref, so a drop that moves with supply or temperature adds to those spreads. |
| trim0 to trim3 | static CMOS inputs | code 8 is nominal, higher codes run faster |
| clk | CMOS output | one sky130_fd_sc_hd__clkbuf_4 plus 20 fF |

whirl_vco is the voltage-controlled variant, for a frequency-locked loop whose detector
and filter are the user's. It has the pins of whirl_top and one more, `vctrl`, an analog
input that drives gates only. Beside its compensating device each of the nine loads has
three stacks of three short pfets (0.42/0.15 um) on a common gate line, vtune.
whirl_vtoi turns `vctrl` into a control current through copies of the trimmed load's
strips, switched by the same trim bits, so the added conductance follows the load over
process and code, and it clamps that current a few percent above its value at 0.8 V.
whirl_servo holds the drain of a tenth stack at `vref` by driving vtune, so each load's
stacks carry three times the control current at the full swing, and the replica loop
raises the tails to hold the swing. The loads are 1.337 times longer than whirl_top's, so
the clock runs about 20 % slow with `vctrl` at 0.2 V and about 20 % fast at 0.8 V. The
trim code is chosen once per die, as in whirl_top, at 1.8 V, 27 C and `vctrl` 0.5 V.
whirl_vco shares whirl_bias, whirl_opamp, whirl_conv and whirl_tempco with whirl_top.

```
            vref
             │             sense
 vctrl ─>┌───┴────────┐<────────────┬──────────────┐
 trim ──>│ whirl_vtoi │             │              │
         │ V-to-I,    │      ┌──────┴──────┐ ┌─────┴────────────┐ outp ┌────────────┐
         │ clamp      │      │ whirl_servo ├>│ whirl_vco_core   ├─────>│ whirl_conv ├──> clk
         └────────────┘      │ two stages  │ │  ring, replica,  │ outn │            │
                             └─────────────┘ │  tenth stack     ├─────>│            │
                                       vtune └──▲────────▲──────┘      └────────────┘
                                                │ vtail  │ vcomp
                                          whirl_opamp  whirl_tempco
```

| pin of whirl_vco | kind | range |
|---|---|---|
| vdd, vss, vref, trim0 to trim3, clk | as whirl_top's | as whirl_top's |
| vctrl | analog input, gates only | 0.2 to 0.8 V is the tuning range, and vdd or a floating pin leaves the clock at most 13.6 MHz |

## Results

Every block is drawn (`make layout`). Every figure of the first table comes from the five
blocks' extracted netlists (capacitance only), joined by whirl_top's schematic. The table
was made by one `signoff run signoff/whirl.toml`, run by `make signoff`, which ended in
SIGNOFF PASS. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff
(1.98 V, 125 C, res and cap low), sf and fs (1.8 V, 27 C). The frequency and power away
from tt are the osc bench's own figures, shown for reference.

<!-- table whirl, written by doc/figures.py from build/signoff -->
| figure | specification | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| frequency at code 8 (MHz) | 10.13 to 10.75 at tt | 10.361 | 8.327 | 13.993 | 10.338 | 10.396 |
| supply spread, -40 C / 125 C (%) | at most 2 | 0.91 / 1.01 | 0.79 / 0.84 | 1.07 / 1.18 | 0.94 / 1.01 | 0.88 / 0.86 |
| temperature spread at code 8 (%) | at most 20 (stretch 8) | 3.29 | 4.02 | 2.60 | 4.04 | 2.72 |
| temperature spread at code 0 / 15 (%) | project row, at most 8 | 6.46 / 4.83 | 7.30 / 3.53 | 5.36 / 6.74 | 7.33 / 3.93 | 5.40 / 6.05 |
| error after trim (%) and code | at most 2 | 0.75 at 8 | 1.67 at 13 | 1.09 at 1 | 0.98 at 8 | 0.42 at 8 |
| duty cycle (%) | 45 to 55 | 50.2 | 49.8 | 50.8 | 49.9 | 50.5 |
| output swing (% of vdd) | at least 90 | 101.9 | 102.6 | 101.9 | 102.0 | 101.8 |
| supply power (uW) | at most 350 at tt | 299.1 | 216.0 | 450.5 | 297.9 | 300.4 |
| loop phase margin, worst of codes 0, 8, 15 (deg) | at least 45 | 64.0 | 60.0 | 71.2 | 63.5 | 64.7 |
| bias start-up ratio, 1 us and 1 ms ramps | 0.95 to 1.05 | 1.0000 | 0.9997 | 1.0000 | 0.9999 | 1.0000 |
| model against the circuit (%) | at most 2 | 0.15 | 0.06 | 0.21 | 0.12 | 0.15 |
| model at -40 and 125 C and codes 0 and 15, worst (%) | project row, at most 2 | 0.26 | 0.19 | 0.44 | 0.24 | 0.28 |
| period-jitter estimate (ps) | none, an estimate | 26.1 | 32.2 | 20.5 | 26.2 | 26.0 |
| shortest period after start-up over settled | project row, at least 0.9 | 0.9998 | 0.9999 | 0.9998 | 0.9998 | 0.9998 |
| frequency sigma over mean, 30 mismatch samples (%) | at most 1 at tt | 0.38 |  |  |  |  |
| duty cycle over the same samples (%) | project row, 45 to 55 | 49.09 to 51.69 |  |  |  |  |
| frequency at 125 C, code 8 (MHz) | project row, 10.13 to 10.75 | 10.387 |  |  |  |  |
<!-- end of table -->

The mismatch rows come from 30 fixed-seed samples at tt in the same run. The trim search
runs at 1.8 V and 27 C at each corner, so its column shows the process and the passives
alone. The first-period row reads the wake bench, where the supply ramps up in 0.5 us, and
gives the shortest period from the first whole one after the first rising edge over the
settled period.

whirl_top's schematic joins the blocks with ideal wires, so the table above leaves out the
wiring between them. `signoff run signoff/top.toml` extracts the whole IP with that wiring
and simulates it at tt. Each block has a configuration of its own, with that block
extracted and the others as schematics, and checks its DRC in Magic and KLayout, its LVS
in netgen and its extraction, and top.toml also the LEF. The figures below come from the
runs that `make signoff` made along with the table's.

<!-- table drawn, written by doc/figures.py from build/signoff -->
| drawn | figure | run |
|---|---|---|
| whirl_top, area | 26467 um2 | `signoff run signoff/top.toml` |
| whirl_top, wiring capacitance | 1294.3 fF | `signoff run signoff/top.toml` |
| whirl_top, frequency at code 8 and tt, extracted with its wiring (freq_typ_drawn) | 10.3418 MHz | `signoff run signoff/top.toml` |
| whirl_top, vbn and vtail wiring (at most 50 fF) | 34.21 and 37.79 fF | `signoff run signoff/top.toml` |
| whirl_core, area and wiring | 20219 um2, 951.0 fF | `signoff run signoff/core.toml` |
| whirl_core, frequency at code 8 and tt, the other blocks as schematics (freq_typ) | 10.3676 MHz | `signoff run signoff/core.toml` |
| whirl_bias, area and wiring, start-up ratio nearest the limits | 763 um2, 79.4 fF, 0.9997 | `signoff run signoff/bias.toml` |
| whirl_opamp, area and wiring, worst loop phase margin | 919 um2, 56.9 fF, 66.0 deg | `signoff run signoff/opamp.toml` |
| whirl_conv, area and wiring, duty cycle, input capacitance of inp and inn | 1080 um2, 100.5 fF, 49.73 to 50.80 %, 2.69 and 2.63 fF | `signoff run signoff/conv.toml` |
| whirl_tempco, area and wiring, temperature spread at tt | 550 um2, 32.8 fF, 3.37 % | `signoff run signoff/tempco.toml` |
<!-- end of table -->

whirl_vco's table comes from `signoff run signoff/vco.toml`, also run by `make signoff`.
whirl_bias, whirl_opamp, whirl_conv and whirl_tempco are simulated from their extracted
netlists, and whirl_vco_core, whirl_servo and whirl_vtoi are schematics with estimated wire
loads. At each corner the trim search picks the code nearest 10.44 MHz at 1.8 V, 27 C
and `vctrl` 0.5 V, and the rows then run at the corner's own supply and temperature with
that code. The plan asks that 10.44 MHz lie inside the range with 5 % to spare at each end.
The supply spread runs 1.62, 1.8 and 1.98 V at the corner's temperature. The phase margins,
the duty cycle and the first period are the worse of the two ends of the range. The kit's
models of the input devices carry no gate current (igcmod = 0), so the current into
`vctrl` reads zero and shows only that the pin drives gates.

<!-- table vco, written by doc/figures.py from build/signoff -->
| figure | plan | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| trim code that the variant's search picks | none | 8 | 12 | 2 | 8 | 8 |
| frequency with vctrl at 0.2 V, the corner's code (MHz) | 10.44 MHz 5 % above it | 8.261 | 8.182 | 8.335 | 8.234 | 8.308 |
| frequency with vctrl at 0.8 V, the corner's code (MHz) | 10.44 MHz 5 % below it | 12.695 | 12.394 | 13.097 | 12.672 | 12.690 |
| frequency with vctrl at vdd (MHz) | at most 13.6 | 12.886 | 12.432 | 13.510 | 12.858 | 12.885 |
| duty cycle at 0.2 V / 0.8 V (%) | 45 to 55 | 50.2 / 50.2 | 49.7 / 49.5 | 50.7 / 50.9 | 50.0 / 49.8 | 50.4 / 50.5 |
| supply spread at 0.8 V (%) | at most 2 | 0.87 | 1.57 | 1.50 | 0.94 | 0.94 |
| replica loop phase margin, worst end (deg) | at least 45 | 59.7 | 54.5 | 68.8 | 59.0 | 61.0 |
| servo phase margin, worst end (deg) | at least 45 | 65.6 | 61.9 | 77.4 | 66.3 | 66.8 |
| gate line at 0.8 V and code 15 (V) | at least 0.15 | 0.608 | 0.271 | 1.009 | 0.451 | 0.748 |
| shortest period after start-up over settled, worst end | at least 0.9 | 0.996 | 0.993 | 0.998 | 0.996 | 0.998 |
| current into vctrl (nA) | under 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| range at code 8 (MHz) | 8.35 to 12.53 inside it | 8.261 to 12.695 |  |  |  |  |
| ring swing at 0.2 V / 0.8 V, code 8 (mV) | project row | 324 / 301 |  |  |  |  |
| gain, smallest of the sweep (MHz/V), and largest over smallest | monotonic, ratio at most 2 | 6.93, ratio 1.12 |  |  |  |  |
| vctrl of 10.44 MHz at code 8 (V), power there (uW) | power at most 350 | 0.493, 317.3 |  |  |  |  |
| period error 1 us after a 50 mV step (%) | at most 1 | 0.082 |  |  |  |  |
<!-- end of table -->

The [datasheet](doc/datasheet.md) gives every row of whirl_top with its minimum and
maximum over the corners, the curves, the frequency model, the trim residual between the
corners, the start-up and supply-step response, the period-jitter estimate and the area.
More figures stand in doc/. "Crossing runs" has osc, loop and startup at 24 crossings and
the temperature spread of seven corners at 1.62 and 1.98 V, all made with the core alone
extracted (`make crossings`). "Temperature compensation, the attempts" records the five
designs that were simulated. "Trim span of the load" has the step table over all sixteen
codes. "Layout of whirl_top and its blocks" and "Layout of whirl_core" give the
floorplans and the matching. "Converter duty under mismatch" and "Period-jitter estimate"
hold records made before the compensation, which the design review's finding 24 leaves to
later work. "Tuning servo" gives the servo's design. `signoff/pending` lists every item
still open.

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
Code 8 runs at 10.3768 MHz in the view, against 10.361 MHz for the whole IP in the same
run. `tests/test_views.py` simulates the view in Icarus Verilog at codes 0, 8 and 15 and
compares each period with the model's, and checks that the clock stays low without power.

## Use

Two commands do all the set-up on a new machine. `make osc` runs the whole oscillator at
tt and prints its frequency, duty cycle, swing and power. `make check` is the test
command. It runs the pytest cases, draws every block and whirl_top, then runs `signoff run`
on every configuration in `signoff/` side by side (`whirl.toml` for the locked rows,
`top.toml` for whirl_top, `vco.toml` for whirl_vco, and `bias.toml`, `opamp.toml`,
`conv.toml`, `tempco.toml` and `core.toml` for the blocks), prints each run's report and
time from `build/logs/`, checks the result tables of the README and the datasheet against
the runs, and prints
`signoff/pending`. The first target that runs Python makes the environment in `.venv` from
`requirements.txt`, and the Makefile puts it first on PATH, so signoff's post lines and
command benches use it too. A full `.ci/run` took 21.6 minutes on 8 cores, from a clean clone
with an empty HOME and a bare environment. Its configurations ran side by side, the others
at a lower priority than `whirl.toml`, and took, by their logs, 1264 s for `vco.toml`,
1074 s for `whirl.toml`, 1058 s for `tempco.toml`, 612 s for `top.toml`, 467 s for
`core.toml`, 414 s for `conv.toml`, 116 s for `opamp.toml` and 81 s for `bias.toml`. The
configurations at the lower priority wait for the cores that whirl.toml leaves, so their
times say more of the order than of their own cost.

`make layout` writes every block and whirl_top to `build/gds/` and the LEF to
`build/lef/`, and `make plot` draws `doc/whirl_top.png` and `doc/whirl_core.png`.

`make tables` rebuilds the sizing tables in `sizing/tables/` from the kit,
`make crossings` writes the crossing table with the temperature spread of every corner at
1.62 and 1.98 V, and `make residual` runs the model bench at nine process corners and
writes the document "Trim residual between the corners". `make mismatch` runs 60
fixed-seed mismatch samples of the osc bench at ss and ff on the extracted blocks and writes
the record "Frequency mismatch at the slow and fast corners". The blocks of whirl_vco that are
not drawn have sizing configurations of their own, `signoff sim sizing/vtoi.toml vtoi_dc
vtoi_loop vtoi_step vtoi_string --corner tt,ss,ff,sf,fs -j 3` and `signoff sim
sizing/servo.toml loop ratio step --corner tt,ss,ff,sf,fs -j 3`. CI runs none of them.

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
| sizing/ | sweeps of the kit into gm/ID, delay and trim tables, the tables, and configurations run outside CI |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| layout/ | one gdstk script a block, the shared primitives, whirl_top's assembly and the plot |
| views/ | the LEF writer, the Verilog view and its generator |
| doc/ | the datasheet with its plots and their script, the design review table, block notes, the layout and design failure notes |
