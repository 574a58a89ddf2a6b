# RPM around the narrow nulling resistor

## What failed

The first DRC run of whirl_opamp flagged the RPM of the nulling resistor in the KLayout
deck (rpm.1a, minimum RPM width 1.27 um). Magic passed it.

## Cause

The RPM was drawn 0.2 um beyond the poly on each side, as around the 1.41 um strips of
whirl_core. Around a 0.69 um strip that makes only 1.09 um of RPM.

## Fix

The RPM of a 0.69 um strip is 1.27 um wide, centred on the strip, and keeps the 0.2 um
margin at the strip's ends.
