* whirl_replica: the conducting half of one stage
.subckt whirl_replica vdd vss vtail trim_n0 trim_n1 trim_n2 trim_n3 rep

* Gate at vdd, the level the off side of the previous stage rests at.
xpair rep vdd tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail tail vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload vdd rep trim_n0 trim_n1 trim_n2 trim_n3 vss whirl_load

* No node capacitor on rep. It would put a pole near the ring frequency inside the loop.
.ends whirl_replica
