# Layout of whirl_core

whirl_core is drawn flat in one cell by `layout/whirl_core.py`, a gdstk script that writes
`build/gds/whirl_core.gds` (`make layout`) with the shared shapes of `layout/primitives.py`.
The document "Layout of whirl_top and its blocks" places it with the other blocks. The script reads the six strip lengths of the
load and the width, length and finger count of its compensation device `xcomp` from the
load's schematic when it runs, so a refit of the segments or a new size of the device needs
no edit to the layout. When the schematic's ad, as, pd and ps of `xcomp` no longer describe
the drawn fingers, the script prints the values that do. `make plot` draws the picture below.

![whirl_core](whirl_core.png)

## Floorplan

The nine loads stand in one array of res_high_po strips at the left, with their node end
at the bottom and vdd at the top. The trim switches sit above the array in one n-well, one
row for each trim bit across all nine loads, with the four trim inverters at the well's
left end. The eight node capacitors form a 2 x 4 array to the right of the loads, with the
p nodes in the left column and the n nodes in the right. A channel of nine met3 tracks
runs under the loads and the capacitors, one track for each ring node and one for `rep`.
The input pairs and the tails sit below the channel, so every connection to a ring node
is a short vertical lane into its track.

The nine compensation devices stand in their own n-well under the array, left of the pairs,
with the channel's tracks passing over their upper row. Each finger of a load's device lies
under that load's column, one row for each finger, with its drain on the column's centre
line and its source to the left. The drain runs on met1 through every row and meets the
load's out lane by one via1 at its top, so every load gets the same short drain strip and
no lane of its own. Each row has an n-tap rail on vdd above it and its gate line on li below
it, with the next rail under the gate line. This keeps every diffusion within 15 um of a tap
(Magic's LU.3) for fingers up to 28 um long. The top rail joins the MIM plate
at its lower left corner, the gate lines join on met2 at the first active column, and the
`vcomp` line leaves on met2 to the left edge.

| port | layer | place |
|---|---|---|
| vdd | met1 | rail over the top heads of the load array |
| vss | met1 | p-tap rail under the tail row, and the spine at the left edge |
| vtail | met1 | pad at the left end of the tail row |
| trim0 to trim3 | met1 | input pad of each trim inverter |
| rep, outp, outn | met3 | left end of their channel tracks |
| vcomp | met2 | pad at the left edge over the vss spine, level with the first gate line of the compensation devices |

## Matching

| group | arrangement |
|---|---|
| loads | Eleven columns, ordered dummy 1p 2p 3p 4p rep 4n 3n 2n 1n dummy, so each stage's two loads mirror about the replica's load. One row for each segment, every strip 1.41 um wide. The dummy columns have every head on vdd. |
| input pairs | Each stage is one diffusion in ABBA order with two fingers of 3 um for each 6 um device, the drains of A outermost. The replica's device is two fingers of 3 um with its tail in the middle. A dummy device with every terminal on vss ends the row at each side. |
| tails | One diffusion for all five tails in the pair row's order, each tail two fingers of 4 um at 2 um length, with a dummy gate on vss at each end. The gates share one poly bar on vtail. |
| node capacitors | Eight 21.5 x 21.5 um MIMs over one met3 plate on vdd for each column. Row k holds the two nodes of stage k. |
| trim switches | Each bit is one row, so all nine loads see the same switch in the same place. Bit 3 is two rows of two 6 um fingers. |
| compensation devices | One row for each finger of `xcomp`, now two rows of 16.5 um fingers at 1 um length. Each finger stands under its load's column in the same orientation, so each load's device has the same neighbours and the same wiring. Each finger has a source and a drain of its own, 0.29 um wide. The dummy columns end every row with a dummy finger whose gate, drain and source are on vdd. |

LVS drops the shorted dummies, four MOS devices of the pair and tail rows, the four dummy
fingers of the compensation rows and the twelve strips of the two dummy columns. netgen then
finds 131 devices on each side, a count that includes the eleven ports. signoff reports the
143 devices of the schematic and its eleven ports as matched.

Each top plate is contacted by four via3 under a small met4 pad at its left edge. Magic
counts met4 over the capm against the met3 plate below, although the capm shields it, so a
full met4 plate would add about 45 fF to every ring node in the extraction. The lanes of
the p nodes run left of the p column and those of the n nodes in the gap between the
columns, 2.5 um apart, and the channel keeps the two nodes of a stage on tracks that are not
neighbours.

## Results

Every figure below comes from `signoff run signoff/core.toml` at tt (1.8 V, 27 C) on the
layout with the compensation devices at w=33 l=1 nf=2 and the 21.5 um node MIM, unless its
row names another run.

| check | result |
|---|---|
| drc, Magic full rules and the KLayout deck | no errors |
| lvs | the circuits match uniquely, 143 devices and 11 ports (131 devices on each side in netgen) |
| pex | netlist written, 951.0 fF of wiring capacitance (whirl_core.wiring_fF) |
| area (whirl_core.area_um2) | 20219 um2 |
| freq_typ on the extracted core | 10.3680 MHz, against 10.1268 to 10.7532 |
| fault layout_missing_via | caught by lvs |
| frequency with the schematic core, `signoff sim signoff/core.toml osc --corner tt --schematic --samples 0` | 10.634 MHz |

`signoff run signoff/whirl.toml` simulates this layout in every locked row, and its
figures are in the README.

The extracted wiring puts 21 to 28 fF on each ring node and 16 fF on rep, from `signoff
extract signoff/core.toml whirl_core` with the 21.4 um MIM, before the last 0.1 um. The compensation devices add 7.7 to 8.2 fF of it to
every load's node, most of it to vdd and 1.9 to 3.0 fF to vcomp, since each drain
strip runs beside its gate and beside the sources of its own and the next column. About 40 %
of a ring node's wiring couples to the nodes of the previous and the next stage, which swing
45 degrees away, and under 15 % to the other ring nodes.

The extracted core runs 2.5 % below the schematic core (10.3680 against 10.634 MHz, both
with the other blocks as their present schematics). The
gap read 1.9 % before the compensation devices were drawn, when it was the wiring alone, and 2.8 % while the schematic
wrote each pair and tail device as one transistor, where the rest was the kit's width bins,
as the note "Model fast at the fast corner" explains. The resistor model plays no part in
it. Magic writes each drawn strip as res_high_po_1p41, and the five strips of one load at
code 8 read 19.85 kOhm in that model and in the generic res_high_po alike (a one-off
operating point at tt and 27 C with 1 V across each chain, whose deck is not kept).

The node MIM is 21.5 um. It was cut from 21.7 to 21.4 um to make room for the drawn
wiring, and set to 21.5 um with the compensation, which had moved the slow corner out of
its trim step (2.24 % at code 13 with 21.4 um). Only the extracted core is signed, and
`signoff/whirl.toml` simulates it in every locked row.
