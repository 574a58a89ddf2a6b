# Implant spacing in the bit 3 switch rows

## What failed

The first DRC run found 16 psdm.1 errors in the KLayout deck, all in the two rows of the
bit 3 switches.

## Cause

Each load's bit 3 switch is drawn as two islands of two 6 um fingers, 1.29 um wide, at
the load array's column pitch of 1.9 um. Each island carried its own psdm with 0.125 um
of enclosure, which left 0.36 um between the implants of two columns, under the 0.38 um
of psdm.1.

## Fix

Each bit 3 row now has one psdm across all nine islands. The other rows have single
0.81 um islands and keep their own implant, 0.84 um apart.
