# whirl-clock

whirl-clock is a 10.44 MHz clock oscillator IP for SKY130 digital logic. Four NMOS
differential pairs with res_high_po loads and cap_mim_m3_1 node capacitors form a ring.
A replica-bias loop holds a copy of one stage's conducting half at `vref`, 0.4 V below
vdd, and sets every tail current from it. The stage delay then follows the load
resistance and the node capacitance, not the supply. A symmetric OTA turns one stage's
small swing into a CMOS clock, and a static 4-bit code trims all nine loads together.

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

| pin of whirl_top | kind | range |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, -40 to 125 C |
| vss | ground | 0 V |
| vref | analog input, a gate only | vdd - 0.4 V, from the user |
| trim0 to trim3 | static CMOS inputs | code 8 is nominal, higher codes run faster |
| clk | CMOS output | one sky130_fd_sc_hd__clkbuf_4 plus 20 fF |

## Results

Every figure below was made by `signoff run signoff/whirl.toml` on the schematic, with
estimated wire loads and no layout. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C,
res and cap high), ff (1.98 V, 125 C, res and cap low), sf and fs (1.8 V, 27 C).

| figure | specification | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| frequency at code 8 (MHz) | 10.13 to 10.75 at tt | 10.407 | 8.419 | 13.079 | 10.427 | 10.387 |
| supply spread, -40 C / 125 C (%) | at most 2 | 1.13 / 0.95 | 0.86 / 0.74 | 1.67 / 1.41 | 1.18 / 0.96 | 1.09 / 0.96 |
| temperature spread (%) | at most 20 (stretch 8) | 12.6 | 13.5 | 11.2 | 12.5 | 12.7 |
| error after trim (%) and code | at most 2 | 0.32 at 8 | 0.53 at 13 | 0.59 at 0 | 0.12 at 8 | 0.51 at 8 |
| duty cycle (%) | 45 to 55 | 48.9 | 47.9 | 49.3 | 48.7 | 49.1 |
| output swing (% of vdd) | at least 90 | 101.9 | 102.6 | 102.0 | 102.1 | 102.1 |
| supply power (uW) | at most 350 at tt | 256.8 | 188.9 | 383.1 | 256.1 | 257.6 |
| loop phase margin, worst of codes 0, 8, 15 (deg) | at least 45 | 71.5 | 67.4 | 79.3 | 71.2 | 71.9 |
| bias start-up ratio, 1 us and 1 ms ramps | 0.95 to 1.05 | 1.000 | 0.9997 | 1.000 | 1.000 | 1.000 |

Under mismatch at tt (30 fixed-seed samples) the frequency sigma is 0.25 % of the mean,
against the specification's 1 %. The trim search runs at 1.8 V and 27 C at each corner,
so its column shows the process and the passives alone.

whirl_core is now drawn, and `signoff/whirl.toml` simulates its extracted netlist in place
of the schematic. On it the osc bench runs at 10.180 MHz with a duty cycle of 48.9 % at tt
(`signoff sim signoff/whirl.toml osc --corner tt --samples 0`), against 10.468 MHz on the
schematic with no wire loads. The table above was not rerun on the extracted core. A full
`signoff run signoff/whirl.toml` on it misses two rows. The error after trim reaches
2.04 % at sf, 2.00 % at tt and 1.94 % at fs, since code 8 now lands about half a trim step
from 10.44 MHz. The duty cycle under mismatch falls to 44.79 % in one of the 30 samples,
and the schematic core misses that row as well, at 44.85 %
(`signoff sim signoff/whirl.toml osc --corner tt --schematic --samples 30`). The document
Layout of whirl_core gives the floorplan and the drc, lvs and extraction results. The model and the datasheet are not built yet, and
`signoff/pending` lists them with every other open item.

## Use

`make osc` runs the whole oscillator at tt and prints its frequency, duty cycle, swing
and power. `make check` is the test command. It runs the pytest cases of the measurement
code, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. A full run took 5.5 minutes on 8 cores.

`make tables` rebuilds the sizing tables in `sizing/tables/` from the kit. CI does not.

## Tools

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3.11 with numpy
and pytest, and `signoff`, the project's sign-off command. Only the last line of a
`signoff run` decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`.

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, their shared sources and the trim search |
| whirl/ | measurement code that reads ngspice output |
| sizing/ | sweeps of the kit into gm/ID, delay and trim tables, and the tables |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| doc/ | the design review table, block notes and design failure notes |
