# Spacing errors in the first converter layout

## What failed

The first DRC run of whirl_conv found two errors. Magic flagged 35 places of diff/tap.3
and the KLayout deck one of difftap.3 between the last island of the pfet mirror row and
the squaring pfet. Both decks flagged a met1 spacing error (met1.2, m1.2) where the
gate_bias line over the resistor array meets the via1 of its lane to the bias diode.

## Cause

The squaring inverter started 0.195 um right of the mirror row's last island, under the
0.27 um that diffusions need. The gate_bias line was 0.3 um wide, while the pad of its via1
is 0.33 um tall. The pad stood 0.015 um below the line and left a notch of 0.055 um
against the met1 that comes up from the strip next to it.

## Fix

The inverters now start 0.3 um right of the last island, and each inverter stands 0.3 um
from the next under one implant for the row. The gate_bias line is 0.34 um wide, so it
covers the via's pad. Both decks then report no errors.
