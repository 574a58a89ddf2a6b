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

The trim row runs every corner at 1.8 V and 27 C. On the extracted core the fast corner runs 32.4 % fast at code 8 and the slow corner 21.4 % slow (`signoff sim signoff/whirl.toml trim --corner tt,ss,ff,sf,fs -j 3`, the untrimmed figure of each search). The fast corner therefore needs about 1.32 times the frequency ratio that code 8 gives, and the slow corner about 1.27, a span of 1.69. On the schematic the same searches gave 34.2 % and 22.8 % (a span of 1.75), because the drawn wiring adds a fixed capacitance that does not follow the MIM corner.

A trial load with a 3.6 % unit, sized for a narrower need of 1.55, confirmed the fast end on the schematic. Its code 0 reached 1.288 and left the fast corner 4.66 % fast, as the note "Trim span sized for a narrow need" records.

## Placement

Code 8 stays at the nominal R_L, so the steps above and below it follow from the unit alone. Binary segments give equal steps in ohms, so the relative step grows toward code 15 as u / R_L. In units of 4.45 % the fast corner needs about 7.3 steps below code 8 and the slow corner about 4.8 steps above it. The fast corner therefore lands near code 1 with code 0 to spare, and the slow corner between codes 12 and 13, where code 13 is picked and codes 14 and 15 are spare.

With code 8 held, a smaller unit shortens the steps only by giving up the fast corner's spare code, and a spare code at each end with a largest step near 4 % is out of reach for equal steps in ohms. Even steps equal in ratio would need about 4.3 % from code 8 to code 1 and 4.5 % from code 8 to code 14. Getting there takes steps equal in ratio, a fifth bit, or the switched MIM section that the design review names as the fallback of its finding 2. The 4.45 % unit is kept, and the step goal stays open in the pending list.

## Step table

The table comes from the extracted core at tt, 1.8 V and 27 C, made by `python sizing/trim_table.py --core build/extracted/whirl_core.spice` after `make layout` and `signoff extract signoff/core.toml whirl_core` (file `sizing/tables/trim_steps_tt_extracted.csv`). The bias, op-amp and converter are schematics. R_L is read from the schematic load with its output held 0.4 V below vdd, and the frequency from the whole circuit. The step is the rise in frequency from the code before.

| code | R_L (ohm) | R_L / R_L(8) | frequency (MHz) | step (%) |
|---|---|---|---|---|
| 0 | 27097.8 | 1.3562 | 7.7096 | |
| 1 | 26216.6 | 1.3121 | 7.9517 | 3.14 |
| 2 | 25326.4 | 1.2676 | 8.2294 | 3.49 |
| 3 | 24442.8 | 1.2234 | 8.5089 | 3.40 |
| 4 | 23543.6 | 1.1784 | 8.8582 | 4.11 |
| 5 | 22651.4 | 1.1337 | 9.1894 | 3.74 |
| 6 | 21758.3 | 1.0890 | 9.5626 | 4.06 |
| 7 | 20862.0 | 1.0441 | 9.9535 | 4.09 |
| 8 | 19980.0 | 1.0000 | 10.4545 | 5.03 |
| 9 | 19068.3 | 0.9544 | 10.9375 | 4.62 |
| 10 | 18166.0 | 0.9092 | 11.4814 | 4.97 |
| 11 | 17246.2 | 0.8632 | 12.0733 | 5.16 |
| 12 | 16379.5 | 0.8198 | 12.7243 | 5.39 |
| 13 | 15445.3 | 0.7730 | 13.4735 | 5.89 |
| 14 | 14535.1 | 0.7275 | 14.3060 | 6.18 |
| 15 | 13587.0 | 0.6800 | 15.2775 | 6.79 |

The largest step is 6.79 %, from code 14 to 15, so a die anywhere in the table's range can stay up to 3.40 % off after trim. The corners land between codes 1 and 13, and there the largest step is 5.89 % (code 12 to 13), a bound of 2.94 % for a die between the corners. Both exceed the 2 % that the design review aimed at, and the pending list carries the step goal.

The schematic table (`python sizing/trim_table.py`, file `sizing/tables/trim_steps_tt.csv`) has the same steps within 0.1 point, with code 8 at 10.407 MHz on the earlier 21.7 um node capacitor.

## Trim row at five corners

The runs below are on the extracted core, made by `signoff sim signoff/whirl.toml trim --corner tt,ss,ff,sf,fs -j 3`. The error is the distance of the picked code's frequency from 10.44 MHz, against the specification's 2 %.

| corner | code | untrimmed (%) | error after trim (%) |
|---|---|---|---|
| tt | 8 | +0.14 | 0.14 |
| ss | 13 | -21.41 | 1.44 |
| ff | 1 | +32.44 | 0.80 |
| sf | 8 | +0.39 | 0.39 |
| fs | 8 | -0.12 | 0.12 |
