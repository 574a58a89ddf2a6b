* whirl_vco_load: trimmed load of one node of whirl_vco's ring, with its tuning device
.subckt whirl_vco_load vdd out trim_n0 trim_n1 trim_n2 trim_n3 vss comp vtune

* Every strip of whirl_load, 1.337 times as long, so the base conductance is a fraction
* 1/1.337 of whirl_top's and the code keeps its steps in ratio.
xseg3 vdd tap3 vss sky130_fd_pr__res_high_po w=1.41 l=40.48
xseg2 tap3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=22.10
xseg1 tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=12.80
xseg0 tap1 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=7.89

* fixed section, two strips
xfixed_a tap0 mid vss sky130_fd_pr__res_high_po w=1.41 l=32.18
xfixed_b mid out vss sky130_fd_pr__res_high_po w=1.41 l=32.18

* bypass switches as in whirl_load
xswitch3 tap3 trim_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xswitch2 tap2 trim_n2 tap3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xswitch1 tap1 trim_n1 tap2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch0 tap0 trim_n0 tap1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* temperature compensation, the device of whirl_load
xcomp out comp vdd vdd sky130_fd_pr__pfet_01v8 w=33 l=1 nf=2 ad=9.57 as=9.57 pd=67.16 ps=67.16

* tuning, three units of the servo's sensing device
* Each unit is a stack of three short devices. A single 0.42/0.15 device carries the
* control current near threshold and saturates within the swing, so it acted more as a
* current source than a conductance, and the range at 125 C came out 5.6 % wider at its
* top than at 27 C. The stack needs a larger VSG for the same current and saturates later
* within the swing, which halves that widening.
* Short, so the gate line stays 0.27 V above ground at ss, -40 C and 1.62 V with code 15
* and vctrl 0.8 V. Three stacks and not one of three fingers, because the kit shifts the
* threshold by the instance's whole width, which broke the ratio at sf and fs.
xtune1a out vtune stack1_upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, least load on the node
xtune1b stack1_upper vtune stack1_lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtune1c stack1_lower vtune vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtune2a out vtune stack2_upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtune2b stack2_upper vtune stack2_lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtune2c stack2_lower vtune vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtune3a out vtune stack3_upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtune3b stack3_upper vtune stack3_lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtune3c stack3_lower vtune vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads, from the drawn whirl_core's taps and nodes, taps 1.34 times longer
cwire_out out vss 26f
cwire_mid mid vss 25f
cwire_tap0 tap0 vss 25f
cwire_tap1 tap1 vss 25f
cwire_tap2 tap2 vss 25f
cwire_tap3 tap3 vss 25f
.ends whirl_vco_load
