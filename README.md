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

whirl_core is drawn (`make layout`), and every figure below comes from its extracted
netlist (capacitance only) with the bias, op-amp, converter and whirl_tempco as
schematics. The table was made by one `signoff run signoff/whirl.toml`, which ended in
SIGNOFF PASS. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff
(1.98 V, 125 C, res and cap low), sf and fs (1.8 V, 27 C). The frequency and power away
from tt are the osc bench's own figures, shown for reference.

| figure | specification | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| frequency at code 8 (MHz) | 10.13 to 10.75 at tt | 10.337 | 8.317 | 13.894 | 10.315 | 10.368 |
| supply spread, -40 C / 125 C (%) | at most 2 | 0.90 / 0.94 | 0.78 / 0.82 | 1.09 / 1.13 | 0.96 / 1.03 | 0.85 / 0.88 |
| temperature spread at code 8 (%) | at most 20 (stretch 8) | 3.62 | 4.32 | 2.90 | 4.36 | 3.00 |
| temperature spread at code 0 / 15 (%) | project row, at most 8 | 6.76 / 4.35 | 7.55 / 3.11 | 5.66 / 6.07 | 7.59 / 3.46 | 5.70 / 5.42 |
| error after trim (%) and code | at most 2 | 0.99 at 8 | 1.36 at 13 | 1.30 at 1 | 1.20 at 8 | 0.69 at 8 |
| duty cycle (%) | 45 to 55 | 50.2 | 49.8 | 50.7 | 50.0 | 50.5 |
| output swing (% of vdd) | at least 90 | 102.0 | 102.5 | 102.1 | 101.9 | 102.2 |
| supply power (uW) | at most 350 at tt | 298.2 | 215.9 | 447.2 | 297.1 | 299.5 |
| loop phase margin, worst of codes 0, 8, 15 (deg) | at least 45 | 64.6 | 60.5 | 73.0 | 64.1 | 65.3 |
| bias start-up ratio, 1 us and 1 ms ramps | 0.95 to 1.05 | 1.000 | 0.9997 | 1.000 | 1.000 | 1.000 |
| model against the circuit (%) | at most 2 | 0.23 | 0.15 | 0.30 | 0.20 | 0.23 |
| model at -40 and 125 C and codes 0 and 15, worst (%) | project row, at most 2 | 0.33 | 0.25 | 0.55 | 0.32 | 0.35 |
| period-jitter estimate (ps) | none, an estimate | 26.2 | 32.2 | 20.6 | 26.3 | 26.1 |

Under mismatch at tt (30 fixed-seed samples, same run) the frequency sigma is 0.45 % of
the mean, against the specification's 1 %, and the duty cycle runs from 48.65 to 52.17 %
(the project's row `duty_mismatch`, 45 to 55 %). At tt and 125 C the clock runs at
10.329 MHz (the project's row `freq_hot`, held to the window of freq_typ). The trim search
runs at 1.8 V and 27 C at each corner, so its column shows the process and the passives
alone. Before compensation the temperature spread was 12.85 to 13.14 % at code 8. The
compensation adds 22.5 uW at tt. whirl_tempco draws 4.9 uA (8.8 uW, from a one-off
operating point of the schematic replica loop at tt whose deck is not kept), and the rest is the tail current that the compensating
devices' share of each load adds.

| drawn core | figure | run |
|---|---|---|
| area (whirl_core.area_um2) | 19049 um2 | `signoff run signoff/core.toml` |
| wiring capacitance (whirl_core.wiring_fF) | 776.2 fF | `signoff run signoff/core.toml` |
| frequency at tt, extracted core (freq_typ) | 10.4635 MHz | `signoff run signoff/core.toml` |
| drc (Magic and KLayout), lvs (netgen), pex | pass | `signoff run signoff/core.toml` |

The [datasheet](doc/datasheet.md) gives every row with its minimum and maximum over the
corners, the curves (the temperature curve with the compensation on and off), the
frequency model, the trim residual between the corners, the start-up and supply-step
response, the period-jitter estimate and the area. More figures stand in doc/. "Crossing
runs" has osc, loop and startup at 24 crossings and the temperature spread of seven
corners at 1.62 and 1.98 V, all on the extracted core (`make crossings`). "Temperature
compensation, the attempts" records the five designs that were simulated. "Trim span of
the load" has the step table over all sixteen codes. "Layout of whirl_core" gives the
floorplan and the matching. "Converter duty under mismatch" has 200-sample records at tt
made before the compensation (duty sigma 0.59 and 0.62 points on the schematic and the
extracted core). "Period-jitter estimate" checks the estimate against a seeded transient.
`signoff/pending` lists the items still open: the design review's trim-step aim, the
plan's aim of 4 % for the temperature spread (missed at ss and sf), and one crossing where
code 0 passes 8 %.

## Use

Two commands do all the set-up on a new machine. `make osc` runs the whole oscillator at
tt and prints its frequency, duty cycle, swing and power. `make check` is the test
command. It runs the pytest cases, draws the core, then runs `signoff run` on every
configuration in `signoff/` (`whirl.toml` for the locked rows, `core.toml` for the drawn
core's drc, lvs and extraction), and prints `signoff/pending`. The first target that runs
Python makes the environment in `.venv` from `requirements.txt`, and the Makefile puts it
first on PATH, so signoff's post lines and command benches use it too. A full `.ci/run` took 22.2 minutes on 8 cores, from
a clean clone with an empty HOME and a bare environment.

`make layout` writes the drawn core to `build/gds/whirl_core.gds`, and `make plot` draws
`doc/whirl_core.png` from it.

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

The project needs ngspice 45, Magic, netgen and KLayout, the sky130A kit under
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
| layout/ | the gdstk script of the drawn core and its plot |
| doc/ | the datasheet with its plots and their script, the design review table, block notes, the layout and design failure notes |
