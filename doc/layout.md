# Layout of whirl_core

whirl_core is drawn flat in one cell by `layout/whirl_core.py`, a gdstk script that writes
`build/gds/whirl_core.gds` (`make layout`). The script reads the six strip lengths of the
load from the load's schematic when it runs, so a refit of the segments needs no edit to
the layout. `make plot` draws the picture below.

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

| port | layer | place |
|---|---|---|
| vdd | met1 | rail over the top heads of the load array |
| vss | met1 | p-tap rail under the tail row, and the spine at the left edge |
| vtail | met1 | pad at the left end of the tail row |
| trim0 to trim3 | met1 | input pad of each trim inverter |
| rep, outp, outn | met3 | left end of their channel tracks |

## Matching

| group | arrangement |
|---|---|
| loads | Eleven columns, ordered dummy 1p 2p 3p 4p rep 4n 3n 2n 1n dummy, so each stage's two loads mirror about the replica's load. One row for each segment, every strip 1.41 um wide. The dummy columns have every head on vdd. |
| input pairs | Each stage is one diffusion in ABBA order with two fingers of 3 um for each 6 um device, the drains of A outermost. The replica's device is two fingers of 3 um with its tail in the middle. A dummy device with every terminal on vss ends the row at each side. |
| tails | One diffusion for all five tails in the pair row's order, each tail two fingers of 4 um at 2 um length, with a dummy gate on vss at each end. The gates share one poly bar on vtail. |
| node capacitors | Eight 21.4 x 21.4 um MIMs over one met3 plate on vdd for each column. Row k holds the two nodes of stage k. |
| trim switches | Each bit is one row, so all nine loads see the same switch in the same place. Bit 3 is two rows of two 6 um fingers. |

LVS drops the shorted dummies, four MOS devices and the twelve strips of the two dummy
columns, and then finds 121 devices on each side.

Each top plate is contacted by four via3 under a small met4 pad at its left edge. Magic
counts met4 over the capm against the met3 plate below, although the capm shields it, so a
full met4 plate would add about 45 fF to every ring node in the extraction. The lanes of
the p nodes run left of the p column and those of the n nodes in the gap between the
columns, 2.5 um apart, and the channel keeps the two nodes of a stage on tracks that are not
neighbours.

## Results

Every figure below comes from `signoff run signoff/core.toml` at tt (1.8 V, 27 C), unless
its row names another run.

| check | result |
|---|---|
| drc, Magic full rules and the KLayout deck | no errors |
| lvs | the circuits match uniquely |
| pex | netlist written, 776.2 fF of wiring capacitance (whirl_core.wiring_fF) |
| area (whirl_core.area_um2) | 19049 um2 |
| freq_typ on the extracted core | 10.4635 MHz, against 10.1268 to 10.7532 |
| fault layout_missing_via | caught by lvs |
| frequency and duty with the extracted core, `signoff run signoff/whirl.toml` | 10.4643 MHz, 50.19 % |
| frequency with the schematic core and no wire loads, `signoff sim signoff/core.toml osc --corner tt --schematic --samples 0` | 10.660 MHz |

The extracted wiring adds 13 to 20 fF to each ring node, from `signoff extract
signoff/core.toml whirl_core`. About 40 % of it couples to the nodes of the previous and
the next stage, which swing 45 degrees away, and under 15 % to the other ring nodes. The
1.9 % between the schematic and the extracted core is this wiring. The gap read 2.8 %
while the schematic wrote each pair and tail device as one transistor, and the rest was
the kit's width bins, as the note "Model fast at the fast corner" explains. The resistor model
plays no part in it. Magic writes each drawn strip as res_high_po_1p41, and the five
strips of one load at code 8 read 19.85 kOhm in that model and in the generic
res_high_po alike (a one-off operating point at tt and 27 C with 1 V across each chain,
whose deck is not kept).

The node MIM is 21.4 um, cut from 21.7 um to make room for the drawn wiring, so the
schematic core alone runs above the row's range. Only the extracted core is signed, and
`signoff/whirl.toml` simulates it in every locked row.
