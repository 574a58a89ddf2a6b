* whirl_tempco: gate line of the loads' temperature compensation

.subckt whirl_tempco vdd vss vtail vcomp

* sink on vtail, so its current follows the code and the loop holds it over the supply
xsink diode vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a tail unit, 5 uA at code 8

* PMOS diode, same length as the compensating devices so their thresholds track
xdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion at about 2.5 uA

* The line sits at 0.9 of the diode's VSG. The tenth of the threshold that is left out
* shrinks as the threshold falls with temperature, so the compensating devices turn on
* harder when hot. The divider takes about half of the sink's current at 27 C and less
* when hot, which steepens the rise further.
xtop vdd vcomp vss sky130_fd_pr__res_high_po w=0.35 l=387 $ about 386 kOhm
xbottom vcomp diode vss sky130_fd_pr__res_high_po w=0.35 l=43 $ about 44 kOhm, ratio 0.9

* estimated wire loads
cwire_diode diode vss 3f
cwire_vcomp vcomp vss 5f
.ends whirl_tempco
