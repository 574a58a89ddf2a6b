* whirl_tempco: gate line of the loads' temperature compensation

.subckt whirl_tempco vdd vss vtail rep vcomp

* sink on vtail, so its current follows the code and the loop holds it over the supply
xsink diode vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.66 as=0.66 pd=4.66 ps=4.66 $ half a tail unit, 5 uA at code 8

* PMOS diode, same length as the compensating devices so their thresholds track
* One finger of 8 um. As two fingers of 4 um it no longer tracked the 16.5 um fingers of
* the compensating devices, and the temperature spread at tt rose from 3.4 to 5.5 %.
xdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.64 as=2.64 pd=16.66 ps=16.66 $ moderate inversion at about 2.5 uA

* The line sits at 0.9 of the diode's VSG. The tenth of the threshold that is left out
* shrinks as the threshold falls with temperature, so the compensating devices turn on
* harder when hot. The divider takes about half of the sink's current at 27 C and less
* when hot, which steepens the rise further.
* Ten equal strips, nine for xtop and one for xbottom, so the heads keep the ratio exact.
* 42.21 um a strip keeps the 429.8 kOhm of the 387 and 43 um strips at tt within 0.1 %.
xtop1 vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=42.21 $ about 387 kOhm in nine strips
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=42.21
xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=42.21
xtop4 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=42.21
xtop5 top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=42.21
xtop6 top5 top6 vss sky130_fd_pr__res_high_po w=0.35 l=42.21
xtop7 top6 top7 vss sky130_fd_pr__res_high_po w=0.35 l=42.21
xtop8 top7 top8 vss sky130_fd_pr__res_high_po w=0.35 l=42.21
xtop9 top8 vcomp vss sky130_fd_pr__res_high_po w=0.35 l=42.21
xbottom vcomp diode vss sky130_fd_pr__res_high_po w=0.35 l=42.21 $ about 43 kOhm, ratio 0.9

* start-up hold
* Until the replica loop takes hold, rep sits far below vdd and vtail near the top, and the
* sink pulled the line low. Every compensating device then ran full on, and at ff the first
* periods were about a quarter of the settled one. This device holds the line at vdd until rep comes
* within a threshold of vdd, so the clock starts slow. Settled, its VSG is the 0.4 V of vref.
xhold vcomp rep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.66 as=0.66 pd=4.66 ps=4.66 $ L = 1 um for a threshold well above 0.4 V

.ends whirl_tempco
