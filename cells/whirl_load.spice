* whirl_load: trimmed load resistor of one ring node
.subckt whirl_load vdd out trim_n0 trim_n1 trim_n2 trim_n3 vss comp

* Each segment is 2^k units of 890 ohm (4.45 % of R_L at code 8) plus what its switch leaves
* in parallel when on, so each step is exact. Bit 3 sits at vdd because its
* switch conducts at code 8 and its taps then do not swing.
xseg3 vdd tap3 vss sky130_fd_pr__res_high_po w=1.41 l=30.28
xseg2 tap3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=16.53
xseg1 tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=9.57
xseg0 tap1 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=5.90

* fixed section, two strips
xfixed_a tap0 mid vss sky130_fd_pr__res_high_po w=1.41 l=24.07
xfixed_b mid out vss sky130_fd_pr__res_high_po w=1.41 l=24.07

* bypass switches, bit 3 kept under 1 % of R_L because it conducts at code 8
xswitch3 tap3 trim_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xswitch2 tap2 trim_n2 tap3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xswitch1 tap1 trim_n1 tap2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch0 tap0 trim_n0 tap1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* temperature compensation
* Just above its threshold, in parallel with the resistor. Its gate line comes from
* whirl_tempco, so its conductance rises when hot, where the resistor rises, and follows
* the tail current, so it tracks the trim code without switches.
xcomp out comp vdd vdd sky130_fd_pr__pfet_01v8 w=33 l=1 nf=2 ad=9.57 as=9.57 pd=67.16 ps=67.16 $ width sets its share, length matches the diode
.ends whirl_load
