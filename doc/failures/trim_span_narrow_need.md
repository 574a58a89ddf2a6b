# Trim span sized for a narrow need

## What failed

A refit of the load to a 720 ohm unit (3.6 % of R_L at code 8) missed the row `trimmed_error` at ff. Its step table at tt ran from 1.288 of R_L(8) at code 0 to 0.748 at code 15, with a largest step of 4.66 %. The trim search at ff stopped at code 0, at 10.926 MHz and 4.66 % fast. At ss it picked code 14 at 1.81 %, with no code to spare. The runs were `python sizing/trim_table.py` and `signoff sim signoff/whirl.toml trim --corner tt,ss,ff,sf,fs -j 2`, both on the schematic.

## Cause

The refit was sized for corners needing 0.806 to 1.253 of R_L(8). The trim row runs every corner at 1.8 V and 27 C, and there ff runs 34.2 % fast at code 8 and needs 1.348, and ss runs 22.8 % slow and needs 0.769. The design review's finding 1 had already shown that a 3.5 % unit leaves the fast corner fast.

## Fix

The load keeps its 890 ohm unit. The need at the corners and the placement it forces are now written down in the document "Trim span of the load".
