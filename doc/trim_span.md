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

The trim row runs every corner at 1.8 V and 27 C. There the fast corner runs at 14.013 MHz at code 8 (34.2 % fast) and the slow corner at 8.058 MHz (22.8 % slow). Interpolating in log between the two codes that bracket 10.44 MHz in each search, the fast corner needs R_L at 1.348 times that of code 8 and the slow corner at 0.769, a span of 1.75.

A trial load with a 3.6 % unit confirmed the fast end. Its code 0 reached 1.288 and left the fast corner 4.66 % fast, as the note "Trim span sized for a narrow need" records.

## Placement

Code 8 stays at the nominal R_L, so the steps above and below it follow from the unit alone. Binary segments give equal steps in ohms, so the relative step grows toward code 15 as u / R_L. The figures in this section are arithmetic on the need above, with ideal equal steps.

Reaching 1.348 at code 0 takes eight units of at least 4.35 %. The slow corner must then land near a code, and code 13 reaches 0.769 at a unit of 4.6 %. The 4.45 % unit puts the fast corner at code 0 and the slow corner at code 13, each within 0.6 %, and leaves codes 14 and 15 beyond the slow corner.

A spare code at the fast end would need code 1 at 1.348, a unit of 4.97 %, and a last step of 7.6 %. A largest step near 4 % needs steps equal in ratio rather than in ohms (4.4 % each over codes 1 to 14), a fifth bit, or the switched MIM section that the design review names as the fallback of its finding 2. A change of lengths alone cannot give it.

## Step table

The table comes from the schematic at tt, 1.8 V and 27 C, made by `python sizing/trim_table.py` (file `sizing/tables/trim_steps_tt.csv`). R_L is read with the load's output held 0.4 V below vdd, and the frequency from the whole circuit. The step is the rise in frequency from the code before.

| code | R_L (ohm) | R_L / R_L(8) | frequency (MHz) | step (%) |
|---|---|---|---|---|
| 0 | 27097.8 | 1.3562 | 7.6973 | |
| 1 | 26216.6 | 1.3121 | 7.9392 | 3.14 |
| 2 | 25326.4 | 1.2676 | 8.2132 | 3.45 |
| 3 | 24442.8 | 1.2234 | 8.4932 | 3.41 |
| 4 | 23543.6 | 1.1784 | 8.8318 | 3.99 |
| 5 | 22651.4 | 1.1337 | 9.1623 | 3.74 |
| 6 | 21758.3 | 1.0890 | 9.5311 | 4.03 |
| 7 | 20862.0 | 1.0441 | 9.9201 | 4.08 |
| 8 | 19980.0 | 1.0000 | 10.4070 | 4.91 |
| 9 | 19068.3 | 0.9544 | 10.8861 | 4.60 |
| 10 | 18166.0 | 0.9092 | 11.4199 | 4.90 |
| 11 | 17246.2 | 0.8632 | 12.0069 | 5.14 |
| 12 | 16379.5 | 0.8198 | 12.6447 | 5.31 |
| 13 | 15445.3 | 0.7730 | 13.3827 | 5.84 |
| 14 | 14535.1 | 0.7275 | 14.2018 | 6.12 |
| 15 | 13587.0 | 0.6800 | 15.1582 | 6.73 |

The largest step is 6.73 %, from code 14 to 15, so a die between the corners can stay up to 3.37 % off after trim. Codes 14 and 15 lie beyond the slow corner, and over codes 0 to 13 the largest step is 5.84 % (code 12 to 13), a bound of 2.92 %.

## Trim row at five corners

The runs below are from the schematic, made by `signoff sim signoff/whirl.toml trim --corner tt,ss,ff,sf,fs -j 2`. The error is the distance of the picked code's frequency from 10.44 MHz, against the specification's 2 %.

| corner | code | frequency (MHz) | error (%) |
|---|---|---|---|
| tt | 8 | 10.4070 | 0.32 |
| ss | 13 | 10.3842 | 0.53 |
| ff | 0 | 10.3784 | 0.59 |
| sf | 8 | 10.4273 | 0.12 |
| fs | 8 | 10.3872 | 0.51 |
