* whirl_replica: the conducting half of one stage
.subckt whirl_replica vdd vss vtail trim_n0 trim_n1 trim_n2 trim_n3 rep comp

* Gate at vdd, the level the off side of the previous stage rests at.
xpair_a rep vdd tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xpair_b rep vdd tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xtail_a tail vtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.66 as=0.66 pd=4.33 ps=4.33
xtail_b tail vtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.66 as=0.66 pd=4.33 ps=4.33
xload vdd rep trim_n0 trim_n1 trim_n2 trim_n3 vss comp whirl_load

* No node capacitor on rep. It would put a pole near the ring frequency inside the loop.
.ends whirl_replica
