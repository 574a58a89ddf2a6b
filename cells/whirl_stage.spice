* whirl_stage: one delay stage of the ring
.subckt whirl_stage vdd vss inp inn outp outn vtail trim_n0 trim_n1 trim_n2 trim_n3

* pair, 10 uA a side at the crossing in moderate inversion (gm/ID near 20)
xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tail, long so the four ring tails and the replica tail stay equal
xtail tail vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trimmed loads
xload_p vdd outp trim_n0 trim_n1 trim_n2 trim_n3 vss whirl_load
xload_n vdd outn trim_n0 trim_n1 trim_n2 trim_n3 vss whirl_load

* node capacitors, bottom plate on vdd so a supply step moves both ends together
* 21.4 um leaves room for the 13 to 20 fF of drawn wiring on each node.
xcap_p outp vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcap_n outn vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
.ends whirl_stage
