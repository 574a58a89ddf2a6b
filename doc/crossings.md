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

| corner | vdd (V) | temp (C) | freq (MHz) | duty (%) | swing (% of vdd) | power (uW) | phase margin (deg) | op-amp pair VDS (V) | start-up ratio | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 1.62 | -40 | 14.408 | 49.74 | 102.2 | 279.2 | 67.1 | 0.321 | 0.9999 | none |
| ff | 1.62 | 125 | 12.649 | 50.48 | 101.9 | 306.1 | 76.5 | 0.634 | 1.0000 | none |
| ff | 1.98 | -40 | 14.563 | 50.20 | 101.5 | 349.0 | 68.5 | 0.380 | 1.0000 | none |
| ff | 1.98 | 125 | 12.775 | 50.93 | 102.1 | 385.9 | 77.7 | 0.691 | 1.0000 | none |
| ff_rc_high | 1.62 | -40 | 8.627 | 49.76 | 102.0 | 199.9 | 64.0 | 0.322 | 0.9997 | none |
| ff_rc_high | 1.62 | 125 | 7.572 | 50.46 | 102.0 | 214.0 | 73.3 | 0.631 | 1.0000 | none |
| ff_rc_high | 1.98 | -40 | 8.713 | 50.29 | 101.4 | 250.8 | 65.9 | 0.378 | 1.0000 | none |
| ff_rc_high | 1.98 | 125 | 7.645 | 50.98 | 102.0 | 269.5 | 74.6 | 0.687 | 1.0000 | none |
| fs | 1.62 | -40 | 10.891 | 49.98 | 102.2 | 234.5 | 66.4 | 0.387 | 1.0000 | none |
| fs | 1.62 | 125 | 9.527 | 50.72 | 102.1 | 254.7 | 76.3 | 0.698 | 0.9999 | none |
| fs | 1.98 | -40 | 10.984 | 50.63 | 101.8 | 294.4 | 67.8 | 0.447 | 1.0000 | none |
| fs | 1.98 | 125 | 9.607 | 51.23 | 101.4 | 320.8 | 77.6 | 0.756 | 1.0000 | none |
| sf | 1.62 | -40 | 10.933 | 48.84 | 102.5 | 236.8 | 65.4 | 0.204 | 0.9997 | none |
| sf | 1.62 | 125 | 9.585 | 50.25 | 102.1 | 255.2 | 75.9 | 0.520 | 1.0000 | none |
| sf | 1.98 | -40 | 11.036 | 50.04 | 102.0 | 294.6 | 67.0 | 0.264 | 1.0000 | none |
| sf | 1.98 | 125 | 9.666 | 50.69 | 102.1 | 320.1 | 77.2 | 0.577 | 1.0000 | none |
| ss | 1.62 | -40 | 8.566 | 49.73 | 102.8 | 205.9 | 66.1 | 0.277 | 0.9997 | none |
| ss | 1.62 | 125 | 7.504 | 50.49 | 102.0 | 221.3 | 77.3 | 0.590 | 1.0000 | none |
| ss | 1.98 | -40 | 8.632 | 50.15 | 101.5 | 257.8 | 67.7 | 0.338 | 1.0000 | none |
| ss | 1.98 | 125 | 7.558 | 50.91 | 102.2 | 278.0 | 78.7 | 0.647 | 1.0000 | none |
| ss_rc_low | 1.62 | -40 | 14.291 | 49.52 | 102.7 | 289.5 | 69.2 | 0.278 | 0.9999 | none |
| ss_rc_low | 1.62 | 125 | 12.528 | 50.62 | 102.2 | 320.2 | 80.4 | 0.596 | 0.9999 | none |
| ss_rc_low | 1.98 | -40 | 14.411 | 50.06 | 102.2 | 360.8 | 70.3 | 0.340 | 1.0000 | none |
| ss_rc_low | 1.98 | 125 | 12.625 | 50.85 | 102.1 | 404.3 | 81.6 | 0.655 | 1.0000 | none |

24 crossings. Duty runs from 48.84 to 51.23 %. The table was written by `make crossings`. The run simulated: Schematic of sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dfxtp_1, whirl_bias, whirl_opamp, whirl_conv. Extracted from the layout: whirl_core.
