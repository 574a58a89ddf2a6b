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

The trim row runs every corner at 1.8 V and 27 C. On the extracted core the fast corner runs 31.1 % fast at code 8 and the slow corner 22.4 % slow (the untrimmed figure of each search in `signoff run signoff/whirl.toml`, with the compensation). Before the compensation they were 32.5 % and 21.3 %. The fast corner therefore needs R_L raised to about 1.33 of code 8, and the slow corner lowered to about 0.79 of it, a span of 1.68. On the earlier schematic (21.7 um node capacitor, estimated wire loads, the first converter) the same searches gave 34.2 % and 22.8 % (a span of 1.75). The drawn wiring adds a fixed capacitance that does not follow the MIM corner, which is the likely reason for the narrower need.

A trial load with a 3.6 % unit, sized for a narrower need of 1.55, confirmed the fast end on the schematic. Its code 0 reached 1.288 and left the fast corner 4.66 % fast, as the note "Trim span sized for a narrow need" records.

## Placement

Code 8 stays at the nominal R_L, so the steps above and below it follow from the unit alone. Binary segments give equal steps in ohms, so the relative step grows toward code 15 as u / R_L. In units of 4.45 % the fast corner needs about 7.3 steps below code 8 and the slow corner about 4.8 steps above it. The fast corner therefore lands near code 1 with code 0 to spare, and the slow corner between codes 12 and 13, where code 13 is picked and codes 14 and 15 are spare.

With code 8 held, a smaller unit shortens the steps only by giving up the fast corner's spare code, and a spare code at each end with a largest step near 4 % is out of reach for equal steps in ohms. Even steps equal in ratio would need about 4.1 % from code 8 to code 1 and the same from code 8 to code 14. Getting there takes steps equal in ratio, a fifth bit, or the switched MIM section that the design review names as the fallback of its finding 2. The 4.45 % unit is kept, and the step goal stays open in the pending list.

## Step table

The table comes from the extracted core at tt, 1.8 V and 27 C, made by `python sizing/trim_table.py --core build/extracted/whirl_core.spice` after `make layout` and `signoff extract signoff/core.toml whirl_core` (file `sizing/tables/trim_steps_tt_extracted.csv`). The bias, op-amp, converter and whirl_tempco are schematics. R_L is read from the schematic load with its output held 0.4 V below vdd and its compensating device off, and the frequency from the whole circuit with the compensation working. The step is the rise in frequency from the code before.

| code | R_L (ohm) | R_L / R_L(8) | frequency (MHz) | step (%) |
|---|---|---|---|---|
| 0 | 27097.8 | 1.3562 | 7.5400 |  |
| 1 | 26216.6 | 1.3121 | 7.7862 | 3.26 |
| 2 | 25326.4 | 1.2676 | 8.0687 | 3.63 |
| 3 | 24442.8 | 1.2234 | 8.3544 | 3.54 |
| 4 | 23543.6 | 1.1784 | 8.7055 | 4.20 |
| 5 | 22651.4 | 1.1337 | 9.0464 | 3.92 |
| 6 | 21758.3 | 1.0890 | 9.4285 | 4.22 |
| 7 | 20862.0 | 1.0441 | 9.8327 | 4.29 |
| 8 | 19980.0 | 1.0000 | 10.3369 | 5.13 |
| 9 | 19068.3 | 0.9544 | 10.8390 | 4.86 |
| 10 | 18166.0 | 0.9092 | 11.4020 | 5.19 |
| 11 | 17246.2 | 0.8632 | 12.0227 | 5.44 |
| 12 | 16379.5 | 0.8198 | 12.6980 | 5.62 |
| 13 | 15445.3 | 0.7730 | 13.4908 | 6.24 |
| 14 | 14535.1 | 0.7275 | 14.3757 | 6.56 |
| 15 | 13587.0 | 0.6800 | 15.4250 | 7.30 |

The largest step is 7.30 %, from code 14 to 15, so a die anywhere in the table's range can stay up to 3.65 % off after trim. The corners land between codes 1 and 13, and there the largest step is 6.24 % (code 12 to 13), a bound of 3.12 % for a die between the corners. Before the compensation the same figures were 6.77 % and 5.87 %. The compensating devices' share of the load grows with the code, from 4.9 % of the resistor's conductance at code 0 to 7.6 % at code 8 and 11.4 % at code 15, and the ring constant rises by 3.6 % from code 0 to code 15 (both at tt and 27 C, from the model bench of the same run), so the upper steps are longer. Both exceed the 2 % that the design review aimed at, and the pending list carries the step goal.

The schematic table (`python sizing/trim_table.py`, file `sizing/tables/trim_steps_tt.csv`) was made before the compensation and was not run again, so its frequencies and steps stand for the uncompensated ring.

## Trim row at five corners

The runs below are on the extracted core, from the trim bench of `signoff run signoff/whirl.toml`. The error is the distance of the picked code's frequency from 10.44 MHz, against the specification's 2 %.

| corner | code | untrimmed (%) | error after trim (%) |
|---|---|---|---|
| tt | 8 | -0.99 | 0.99 |
| ss | 13 | -22.36 | 1.36 |
| ff | 1 | +31.09 | 1.30 |
| sf | 8 | -1.20 | 1.20 |
| fs | 8 | -0.69 | 0.69 |

With the 21.4 um node MIM of the core before the compensation, the compensation left ss 2.24 % fast at code 13 and -3.81 % at code 12. The node MIM went to 21.5 um, which slows every corner by about 0.9 % and lands ss within 1.36 %.
