# Narrow strips of the V-to-I converter against the load

## What failed

The plan asks each copy of the load's strings in whirl_vtoi, drawn at 0.35 um instead of
1.41 um, to stay within 0.5 % of 4.03 times the load's resistor string at codes 0, 8
and 15 at tt, ss and ff. No copy does.

| corner | code 0 | code 8 | code 15 |
|---|---|---|---|
| tt | 4.282 | 4.275 | 4.270 |
| ss | 4.175 | 4.165 | 4.086 |
| ff | 4.409 | 4.399 | 4.465 |
| sf | 4.282 | 4.273 | 4.209 |
| fs | 4.282 | 4.278 | 4.331 |

The table gives one copy of the control string over the load's string, from
`signoff sim sizing/vtoi.toml vtoi_string --corner tt,ss,ff,sf,fs -j 2`, with the copy's
top at 0.5 V and the load's node at vdd - 0.4 V.

## Cause

The kit's model narrows a res_high_po body by 0.067 um for each um that its width falls
below 0.69 um, so a 0.35 um strip is 0.326 um wide in effect, and the head resistance per
strip scales with another width term. The ratio at tt is therefore 4.28 and not 1.41/0.35.

The ratio also moves with the corner. The kit's ss and ff corners widen and narrow every
poly strip by 0.011 um, which changes a 0.326 um strip four times more in proportion than a
1.41 um strip. That gives the -2.5 % at ss and +3.0 % at ff at code 0, where no switch
conducts.

At code 15 the switches carry 11 % of the load's string. The load's are PMOS with their
sources at vdd and the copy's are NMOS with their sources at vss. The pfet's on-resistance
rises 26 % from tt to ss (1.62 V, -40 C) while the nfet's hardly moves, and at ff the
pfet's falls 13 % while the nfet's rises 8 %. The copy's switches were sized for code 15
at tt (within 0.3 % of code 0 there), and the difference leaves the code 15 ratio 2.1 %
below code 0 at ss and 1.3 % above at ff.

## Fix

Not fixed. The control current follows the load's code within 0.1 % at tt, and within
2 % at the other corners at code 15 (row tracking_code15). Strips as wide as the load's
would remove the CD term, at about nine load strings in series for the same current. PMOS
switches would follow the load's over the corners, but they need their sources near vdd,
where the control string cannot sit.
