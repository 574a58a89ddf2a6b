# Layout of whirl_top and its blocks

whirl_top places the drawn core and the four other blocks from their GDS and wires them.
Each block is drawn flat in one cell by its own gdstk script in `layout/`, which writes
`build/gds/CELL.gds`. `layout/whirl_top.py` reads those files, places each block as a
reference and draws only the wiring between them, into `build/gds/whirl_top.gds`. The
scripts share the contacts, vias, pins, fingers and strips of `layout/primitives.py`.
`make layout` runs them all and writes the LEF, and `make plot` draws the picture below.

![whirl_top](whirl_top.png)

## Floorplan

The core stands at the top. The four blocks sit in one row under it, from left to right
whirl_tempco, whirl_conv, whirl_opamp and whirl_bias, 2 um apart with their top edges on
one line. Every port of a block is a met2 pin at its top edge. Between the core and the
row runs a channel of ten met3 tracks, one for each net that joins two blocks and one each
for vdd and vss, 2 um wide at the channel's top and bottom. The ring's outputs outp and
outn have vref between them, and clk runs next to vss, far from the ring.

A block's pin climbs on met2 to its net's track and ends in a via2. The core's nets come
down to the channel on met4, so they cross no block's met2: rep, outp and outn from the
left ends of their tracks in the core, vtail from its pad at the left end of the tail row,
vcomp from its pad at the core's left edge, vss from the core's tap rail through two via
stacks, and vdd from the right MIM plate, which is on vdd. The trim inputs leave the core's
inverter pads on met3 to the left edge.

| port of whirl_top | layer | place (um, from the lower left corner) |
|---|---|---|
| vdd | met3 | left edge, 61.0 to 63.0 |
| vss | met3 | left edge, 48.6 to 50.6 |
| vref | met3 | left edge, 57.4 to 57.8 |
| clk | met3 | left edge, 51.4 to 51.8 |
| trim0 to trim3 | met3 | left edge, 242.0 to 247.3, one 0.4 um pin each |

`views/lef.py` writes `build/lef/whirl_top.lef` from the GDS: the size, each pin on met3 as
drawn, and an obstruction over the whole cell on li, met1, met2 and met4 and on met3 right
of the pins' 1 um column.

Magic flattens the layout before extraction, and two labels of one name in two blocks would
join there. The script therefore removes, in its copies of the blocks, the labels of ports
whose net has another name at the top (the converter's inp and inn, the op-amp's inp, inn and
out). The block files keep them for their own checks.

## Blocks

| block | size (um) | arrangement |
|---|---|---|
| whirl_bias | 18.4 x 41.45 | The three PMOS units of 16/4 are one diffusion of 8 um fingers, dummy, source1, source2, diode_p, diode_p, source2, source1, dummy, so the three share one centroid. The reference and the two degenerated units are one row, dummy, degenerated1, reference, degenerated2, dummy. The resistor is four strips of 0.69 x 17.82 um between two dummy strips on vss. The start-up devices sit above the resistor on their own p-tap. |
| whirl_opamp | 23.9 x 38.45 | The 22 x 22 um Miller MIM sits at the bottom, its top plate reaching met4 through six via3. The nulling resistor is one strip of 0.69 x 20 um under the plate's margin. The six PMOS of 16/0.2 are one row in one n-well, each four fingers of 4 um, with the drive units outermost and the mirror in AABBBBAA between them and a dummy at each end. The input pair is ABBA with two 1 um fingers a side and a dummy at each end. The tail and both sinks share one diffusion between two dummies. |
| whirl_conv | 26.24 x 41.15 | Mirrored about its vertical centre line, p side left. The two 12 x 12 um coupling MIMs sit side by side over one array of 42 strips of 0.35 um, the two return resistors of ten strips each matching across the axis, the bias divider's fourteen and six strips in the same array and a dummy strip at each end. The followers sit in the middle under inp and inn, the comparator pair is AABBBBAA in four fingers of 4 um a side with a dummy at each end, and the four 3/1.5 PMOS are one mirrored row with dummies on vdd. |
| whirl_tempco | 11.6 x 47.4 | Ten identical strips of 0.35 x 42.21 um, nine in series for xtop and one for xbottom in the middle of the array, so the heads keep the ratio at 0.9 exactly, with a dummy strip at each end. The PMOS diode is one finger of 8 um (the note "Temperature spread with the diode of whirl_tempco in two fingers" says why), in a column beside the divider with the sink under it and the start-up hold of 2/1 um above it, in the diode's well. |
| whirl_core | 95.2 x 212.4 | The document "Layout of whirl_core". |

Each long res_high_po resistor is drawn as straight strips, and the schematic writes each
strip as its own device with the body length trimmed so that the added heads keep the total
within 0.1 % of the single resistor it replaced. Magic writes the strips of 0.35 um as
res_high_po_0p35 and those of 0.69 um as res_high_po_0p69. The simulation models that
signoff loads define each as the generic res_high_po at that width, so the extracted strips
and the schematic's read alike.

## Results

| figure | value | run |
|---|---|---|
| drawn area of whirl_top (whirl_top.area_um2) | 26467 um2, against the plan's 30,000 | `signoff run signoff/top.toml` |
| drc (Magic and KLayout), lvs, pex, lef of whirl_top | pass | `signoff run signoff/top.toml` |
| wiring capacitance of the whole IP (whirl_top.wiring_fF) | 1284.1 fF | `signoff run signoff/top.toml` |
| vbn, every wire of the net (row vbn_wiring) | 34.21 fF, at most 50 | `signoff run signoff/top.toml` |
| vtail, every wire of the net (row vtail_wiring) | 36.90 fF, at most 50 | `signoff run signoff/top.toml` |
| frequency at code 8, tt, extracted whole IP (row freq_typ_drawn) | 10.3419 MHz, against 10.1268 to 10.7532 | `signoff run signoff/top.toml` |
| fault top_missing_via | caught by lvs | `signoff run signoff/top.toml` |

The block rows come from each block's own configuration, with that block extracted and the
others as schematics, at tt, ss and ff unless the row names fewer.

| block | area (um2) | wiring (fF) | row | figure | run |
|---|---|---|---|---|---|
| whirl_bias | 762.7 | 79.4 | start-up ratio, 1 us and 1 ms ramps, 0.95 to 1.05 | 0.9997 (ss, 1 ms ramp) to 1.000 | `signoff run signoff/bias.toml` |
| whirl_opamp | 919.0 | 56.9 | loop phase margin at codes 0, 8 and 15, at least 45 degrees | 66.8 deg worst (ss, code 0), 88.5 best | `signoff run signoff/opamp.toml` |
| whirl_conv | 1079.8 | 100.5 | duty cycle, 45 to 55 %, and input capacitance at tt, at most 10 fF | 49.78 to 50.78 %, and 2.69 and 2.63 fF | `signoff run signoff/conv.toml` |
| whirl_tempco | 549.8 | 24.8 | temperature spread at code 8 and tt, at most 8 % | 3.36 % | `signoff run signoff/tempco.toml` |
| whirl_core | 20219 | 951.0 | frequency at code 8 and tt, 10.1268 to 10.7532 MHz | 10.3680 MHz | `signoff run signoff/core.toml` |

The faults small_miller (in `signoff/opamp.toml`) and large_follower (in
`signoff/conv.toml`) are schematic patches, since the layout scripts read the Miller MIM's
side and the followers' size from the schematics. Each is caught by its block's row.

The wiring between the blocks is in whirl_top's extraction only. `signoff/whirl.toml`
lists the five leaf cells, which it simulates extracted, and whirl_top's schematic joins
them with ideal wires, so its locked rows leave out about 72 fF of channel wiring spread
over the channel's ten nets (whirl_top.wiring_fF less the sum of the blocks'). The row
freq_typ_drawn of `signoff/top.toml` covers it at tt, where the whole IP with that wiring
runs at 10.3419 MHz, 0.21 % below the 10.364 MHz of `signoff run signoff/whirl.toml`.
