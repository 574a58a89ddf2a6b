* whirl_bias: beta-multiplier bias with its own start-up

.subckt whirl_bias vdd vss vbn

* reference branch, 5 uA
xreference vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.66 as=0.66 pd=4.66 ps=4.66 $ mirror unit for every block
xsource1 vbn gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.64 as=2.64 pd=16.66 ps=16.66 $ area for matching, W/L 4 for headroom
xsource2 vbn gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.64 as=2.64 pd=16.66 ps=16.66 $ second unit, 2:1 mirror

* degenerated branch, 2.5 uA
xdiode_p gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.64 as=2.64 pd=16.66 ps=16.66 $ same unit as the sources
xdegenerated1 gate_p vbn degenerated vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.66 as=0.66 pd=4.66 ps=4.66 $ two units at half the current
xdegenerated2 gate_p vbn degenerated vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.66 as=0.66 pd=4.66 ps=4.66 $ density ratio 4 to the reference
* The resistor is four straight strips in series. Each strip adds two heads, so the 74.7 um
* body of one strip became 4 x 17.82 um, which keeps 35.7 kOhm at tt within 0.1 %.
xresistor1 degenerated res1 vss sky130_fd_pr__res_high_po w=0.69 l=17.82 $ about 36 kOhm in all, sets 5 uA at tt
xresistor2 res1 res2 vss sky130_fd_pr__res_high_po w=0.69 l=17.82 $ second strip
xresistor3 res2 res3 vss sky130_fd_pr__res_high_po w=0.69 l=17.82 $ third strip
xresistor4 res3 vss vss sky130_fd_pr__res_high_po w=0.69 l=17.82 $ fourth strip

* start-up
* The pull-up of kick has its gate on vbn rather than on vss, so it is nearly off once
* the core runs and draws about 15 nA at tt instead of about 0.7 uA.
* Its width is 0.55 um because the 0.42 um bin at L = 20 um stops ngspice at ss, -40 C.
xpullup kick vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1815 as=0.1815 pd=1.76 ps=1.76 $ weak pull-up
xsense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.66 as=0.66 pd=4.66 ps=4.66 $ mirror unit, beats the pull-up early
xkick gate_p kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.33 as=0.33 pd=2.66 ps=2.66 $ pulls gate_p low from the zero state

.ends whirl_bias
