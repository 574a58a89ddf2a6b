* whirl_bias: beta-multiplier bias with its own start-up

.subckt whirl_bias vdd vss vbn

* reference branch, 5 uA
xreference vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit for every block
xsource1 vbn gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ area for matching, W/L 4 for headroom
xsource2 vbn gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second unit, 2:1 mirror

* degenerated branch, 2.5 uA
xdiode_p gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit as the sources
xdegenerated1 gate_p vbn degenerated vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units at half the current
xdegenerated2 gate_p vbn degenerated vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ density ratio 4 to the reference
xresistor degenerated vss vss sky130_fd_pr__res_high_po w=0.69 l=74.7 $ about 36 kOhm, sets 5 uA at tt

* start-up
* The pull-up of kick has its gate on vbn rather than on vss, so it is nearly off once
* the core runs and draws about 15 nA at tt instead of about 0.7 uA.
* Its width is 0.55 um because the 0.42 um bin at L = 20 um stops ngspice at ss, -40 C.
xpullup kick vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ weak pull-up
xsense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, beats the pull-up early
xkick gate_p kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls gate_p low from the zero state

* estimated wire loads
cwire_vbn vbn vss 5f
cwire_gate gate_p vss 3f
cwire_degenerated degenerated vss 2f
cwire_kick kick vss 1f

.ends whirl_bias
