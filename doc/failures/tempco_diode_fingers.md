# Temperature spread with the diode of whirl_tempco in two fingers

## What failed

The first layout of whirl_tempco drew its PMOS diode `xdiode` (8/1) as two fingers of
4 um, and its schematic wrote the same fingers (`nf=2`). With the extracted divider and
the other blocks as schematics, `signoff sim signoff/tempco.toml temp --corner tt` read a
temperature spread of 5.53 %, where the same IP with the earlier schematic of the block
read 3.66 %. The row temp_spread_drawn still passed at most 8 %, but the compensation had
lost a third of its effect. The IP ran at 10.33 MHz at 125 C against 10.61 MHz before.

## Cause

The kit bins its MOS models by width, so a 4 um finger takes another model card than the
single 8 um device that the compensation was sized with. The diode sets the gate line of
the compensating devices in the loads, whose fingers are 16.5 um wide, and its threshold
no longer tracked theirs over temperature. A schematic run with the new divider strips and
the diode back as one 8 um finger read 3.37 %, so the divider, whose ratio of xtop to
the whole is now exactly 0.9 instead of 0.898, was not the cause.

## Fix

The diode is one finger of 8 um in the schematic and in the layout, drawn in a column
beside the divider with the sink under it. The ten divider strips are unchanged.
