# Trim span of the load

## Design

Each of the nine loads (`whirl_load`) is a fixed section of two equal res_high_po strips in series with four binary segments. A PMOS switch bypasses each segment, so a higher code gives a lower R_L and a faster clock. The unit is 890 ohm, 4.45 % of R_L at code 8 (19.98 kOhm at tt, 1.8 V and 27 C). Each segment is 2^k units plus what its switch leaves in parallel when on, as the note "Trim range short at the fast corner" explains. Bit 3 sits next to vdd, where its switch has its full gate drive and its taps do not swing at code 8.

| device | strip (w x l, um) | removes alone at tt (ohm) | switch (w / l, um) |
|---|---|---|---|
| xseg3 | 1.41 x 30.28 | 7118 | 24 / 0.15, nf = 4 |
| xseg2 | 1.41 x 16.53 | 3554 | 6 / 0.15 |
| xseg1 | 1.41 x 9.57 | 1771 | 4 / 0.15 |
| xseg0 | 1.41 x 5.90 | 881 | 3 / 0.15 |
| xfixed_a, xfixed_b | 1.41 x 24.07 each | | |

The removals are the differences between code 0 and codes 1, 2, 4 and 8 in the step table below.

## Need at the corners

The trim row runs every corner at 1.8 V and 27 C. On the extracted core the fast corner runs 32.5 % fast at code 8 and the slow corner 21.3 % slow (the untrimmed figure of each search in `signoff run signoff/whirl.toml`). The fast corner therefore needs R_L raised to about 1.33 of code 8, and the slow corner lowered to about 0.79 of it, a span of 1.68. On the earlier schematic (21.7 um node capacitor, estimated wire loads, the first converter) the same searches gave 34.2 % and 22.8 % (a span of 1.75). The drawn wiring adds a fixed capacitance that does not follow the MIM corner, which is the likely reason for the narrower need.

A trial load with a 3.6 % unit, sized for a narrower need of 1.55, confirmed the fast end on the schematic. Its code 0 reached 1.288 and left the fast corner 4.66 % fast, as the note "Trim span sized for a narrow need" records.

## Placement

Code 8 stays at the nominal R_L, so the steps above and below it follow from the unit alone. Binary segments give equal steps in ohms, so the relative step grows toward code 15 as u / R_L. In units of 4.45 % the fast corner needs about 7.3 steps below code 8 and the slow corner about 4.8 steps above it. The fast corner therefore lands near code 1 with code 0 to spare, and the slow corner between codes 12 and 13, where code 13 is picked and codes 14 and 15 are spare.

With code 8 held, a smaller unit shortens the steps only by giving up the fast corner's spare code, and a spare code at each end with a largest step near 4 % is out of reach for equal steps in ohms. Even steps equal in ratio would need about 4.1 % from code 8 to code 1 and the same from code 8 to code 14. Getting there takes steps equal in ratio, a fifth bit, or the switched MIM section that the design review names as the fallback of its finding 2. The 4.45 % unit is kept, and the step goal stays open in the pending list.

## Step table

The table comes from the extracted core at tt, 1.8 V and 27 C, made by `python sizing/trim_table.py --core build/extracted/whirl_core.spice` after `make layout` and `signoff extract signoff/core.toml whirl_core` (file `sizing/tables/trim_steps_tt_extracted.csv`). The bias, op-amp and converter are schematics. R_L is read from the schematic load with its output held 0.4 V below vdd, and the frequency from the whole circuit. The step is the rise in frequency from the code before.

| code | R_L (ohm) | R_L / R_L(8) | frequency (MHz) | step (%) |
|---|---|---|---|---|
| 0 | 27097.8 | 1.3562 | 7.7168 |  |
| 1 | 26216.6 | 1.3121 | 7.9593 | 3.14 |
| 2 | 25326.4 | 1.2676 | 8.2386 | 3.51 |
| 3 | 24442.8 | 1.2234 | 8.5179 | 3.39 |
| 4 | 23543.6 | 1.1784 | 8.8672 | 4.10 |
| 5 | 22651.4 | 1.1337 | 9.1982 | 3.73 |
| 6 | 21758.3 | 1.0890 | 9.5721 | 4.07 |
| 7 | 20862.0 | 1.0441 | 9.9620 | 4.07 |
| 8 | 19980.0 | 1.0000 | 10.4643 | 5.04 |
| 9 | 19068.3 | 0.9544 | 10.9459 | 4.60 |
| 10 | 18166.0 | 0.9092 | 11.4885 | 4.96 |
| 11 | 17246.2 | 0.8632 | 12.0798 | 5.15 |
| 12 | 16379.5 | 0.8198 | 12.7283 | 5.37 |
| 13 | 15445.3 | 0.7730 | 13.4756 | 5.87 |
| 14 | 14535.1 | 0.7275 | 14.3080 | 6.18 |
| 15 | 13587.0 | 0.6800 | 15.2773 | 6.77 |

The largest step is 6.77 %, from code 14 to 15, so a die anywhere in the table's range can stay up to 3.39 % off after trim. The corners land between codes 1 and 13, and there the largest step is 5.87 % (code 12 to 13), a bound of 2.94 % for a die between the corners. Both exceed the 2 % that the design review aimed at, and the pending list carries the step goal.

The schematic table (`python sizing/trim_table.py`, file `sizing/tables/trim_steps_tt.csv`) has the same steps within 0.10 point. Its code 8 runs at 10.660 MHz, because the node capacitor was cut to make room for the drawn wiring.

## Trim row at five corners

The runs below are on the extracted core, from the trim bench of `signoff run signoff/whirl.toml -j 5`. The error is the distance of the picked code's frequency from 10.44 MHz, against the specification's 2 %.

| corner | code | untrimmed (%) | error after trim (%) |
|---|---|---|---|
| tt | 8 | +0.23 | 0.23 |
| ss | 13 | -21.33 | 1.49 |
| ff | 1 | +32.53 | 0.92 |
| sf | 8 | +0.49 | 0.49 |
| fs | 8 | -0.03 | 0.03 |
