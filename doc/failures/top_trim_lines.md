# Trim pins of whirl_top on the inverted lines

## What failed

The first assembly of whirl_top took each trim pin from the met2 line that climbs beside
the trim inverter's input pad in the core. LVS of whirl_top then found each trim port on
the gates of the nine switches of its bit and on one inverter's drains, where the schematic
has it on the inverter's gates alone.

## Cause

The met2 line beside each pad is the inverter's output, the inverted bit that runs up to
the switch rows. The input is the met1 pad itself, which the core labels trim0 to trim3 and
which has no met2 of its own.

## Fix

Each trim pin now starts with a via1 and a via2 on the met1 pad, climbs on met3 to a
height of its own and runs left to the edge. LVS of whirl_top matches, and the fault
top_missing_via of `signoff/top.toml` still fails it.
