# Crossing runs

The shortest benches of each block ran once at the crossings that the specification's
ranges allow. osc, loop and startup ran at ss, ff, sf and fs, and at two corners that put
the passives against the transistors (ss transistors with low resistance and capacitance,
ff transistors with high), each at 1.62 and 1.98 V and at -40 and 125 C. The slow and cold
case is ss at -40 C, and the fast and hot case at low supply is ff at 125 C and 1.62 V.

Each figure is from the netlists that the run names below the table. Duty is
held to 45 to 55 % with 1.5 points to spare, swing to at least 90 % of vdd, the loop's
phase margin (worst of codes 0, 8 and 15) to at least 45 degrees, and the start-up ratio
(furthest from 1 of the 1 us and 1 ms ramps) to 0.95 to 1.05. Frequency and power are
shown for reference, since their rows hold at typical only and trim takes up the corners.
The second table gives the temperature spread from -40 to 125 C at both ends of the supply,
at code 8 and, where the configuration's rows ask for them, at codes 0 and 15, each held to
8 %.

| corner | vdd (V) | temp (C) | freq (MHz) | duty (%) | swing (% of vdd) | power (uW) | phase margin (deg) | op-amp pair VDS (V) | start-up ratio | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 1.62 | -40 | 13.945 | 49.76 | 102.1 | 294.0 | 61.3 | 0.320 | 0.9999 | none |
| ff | 1.62 | 125 | 13.737 | 50.52 | 102.1 | 355.5 | 72.1 | 0.634 | 1.0000 | none |
| ff | 1.98 | -40 | 14.098 | 50.22 | 102.0 | 367.4 | 62.2 | 0.380 | 1.0000 | none |
| ff | 1.98 | 125 | 13.894 | 50.72 | 102.1 | 447.2 | 73.0 | 0.691 | 1.0000 | none |
| ff_rc_high | 1.62 | -40 | 8.406 | 49.79 | 102.0 | 211.1 | 58.8 | 0.321 | 0.9997 | none |
| ff_rc_high | 1.62 | 125 | 8.295 | 50.41 | 102.0 | 251.2 | 69.4 | 0.631 | 1.0000 | none |
| ff_rc_high | 1.98 | -40 | 8.490 | 50.30 | 101.4 | 264.7 | 60.4 | 0.378 | 1.0000 | none |
| ff_rc_high | 1.98 | 125 | 8.392 | 50.95 | 102.0 | 315.9 | 70.4 | 0.687 | 1.0000 | none |
| fs | 1.62 | -40 | 10.585 | 50.00 | 102.1 | 246.9 | 61.0 | 0.387 | 1.0000 | none |
| fs | 1.62 | 125 | 10.417 | 50.71 | 101.9 | 297.1 | 72.2 | 0.698 | 0.9999 | none |
| fs | 1.98 | -40 | 10.676 | 50.66 | 101.8 | 309.8 | 62.0 | 0.447 | 1.0000 | none |
| fs | 1.98 | 125 | 10.509 | 51.17 | 102.0 | 373.0 | 73.2 | 0.756 | 1.0000 | none |
| sf | 1.62 | -40 | 10.577 | 48.97 | 102.3 | 248.4 | 59.5 | 0.204 | 0.9997 | none |
| sf | 1.62 | 125 | 10.163 | 50.21 | 102.1 | 292.0 | 71.2 | 0.520 | 1.0000 | none |
| sf | 1.98 | -40 | 10.679 | 50.02 | 101.9 | 309.0 | 60.7 | 0.264 | 1.0000 | none |
| sf | 1.98 | 125 | 10.268 | 50.63 | 102.1 | 365.8 | 72.2 | 0.577 | 1.0000 | none |
| ss | 1.62 | -40 | 8.318 | 49.75 | 102.5 | 215.9 | 60.5 | 0.277 | 0.9997 | none |
| ss | 1.62 | 125 | 7.987 | 50.47 | 102.2 | 253.2 | 73.1 | 0.590 | 1.0000 | none |
| ss | 1.98 | -40 | 8.383 | 50.27 | 102.1 | 270.1 | 61.8 | 0.338 | 1.0000 | none |
| ss | 1.98 | 125 | 8.053 | 50.93 | 102.1 | 317.5 | 74.1 | 0.647 | 1.0000 | none |
| ss_rc_low | 1.62 | -40 | 13.773 | 49.44 | 102.6 | 302.7 | 62.9 | 0.278 | 0.9999 | none |
| ss_rc_low | 1.62 | 125 | 13.215 | 50.54 | 102.0 | 362.8 | 75.6 | 0.596 | 0.9999 | none |
| ss_rc_low | 1.98 | -40 | 13.898 | 50.16 | 102.0 | 377.2 | 63.6 | 0.340 | 1.0000 | none |
| ss_rc_low | 1.98 | 125 | 13.343 | 50.78 | 102.2 | 457.3 | 76.5 | 0.655 | 1.0000 | none |

24 crossings. Duty runs from 48.97 to 51.17 %. The table was written by `make crossings`. The run simulated: Schematic of sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dfxtp_1, whirl_bias, whirl_opamp, whirl_tempco and 1 more. Extracted from the layout: whirl_core.

| corner | vdd (V) | spread at code 8 (%) | spread at code 0 (%) | spread at code 15 (%) | misses |
|---|---|---|---|---|---|
| tt | 1.62 | 3.62 | 6.80 | 4.44 | none |
| tt | 1.98 | 3.61 | 6.74 | 4.34 | none |
| ss | 1.62 | 4.31 | 7.62 | 3.26 | none |
| ss | 1.98 | 4.31 | 7.55 | 3.06 | none |
| ff | 1.62 | 2.87 | 5.68 | 6.01 | none |
| ff | 1.98 | 2.90 | 5.61 | 6.15 | none |
| sf | 1.62 | 4.34 | 7.65 | 3.62 | none |
| sf | 1.98 | 4.35 | 7.60 | 3.41 | none |
| fs | 1.62 | 3.00 | 5.75 | 5.49 | none |
| fs | 1.98 | 2.99 | 5.70 | 5.46 | none |
| ss_rc_low | 1.62 | 4.41 | 8.09 | 3.54 | code 0 |
| ss_rc_low | 1.98 | 4.44 | 8.05 | 3.43 | code 0 |
| ff_rc_high | 1.62 | 2.78 | 5.11 | 5.51 | none |
| ff_rc_high | 1.98 | 2.77 | 5.09 | 5.52 | none |

The temperature spread at code 8 runs from 2.77 to 4.44 %. At codes 0 and 15 it runs from 3.06 to 8.09 %.
