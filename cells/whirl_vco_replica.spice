* whirl_vco_replica: the conducting half of one tuned stage
.subckt whirl_vco_replica vdd vss vtail trim_n0 trim_n1 trim_n2 trim_n3 rep comp vtune

* pair and tail of whirl_replica
xpair_a rep vdd tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xpair_b rep vdd tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xtail_a tail vtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.66 as=0.66 pd=4.33 ps=4.33
xtail_b tail vtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.66 as=0.66 pd=4.33 ps=4.33

* Its load keeps its tuning device, so the loop raises the tails as the tuning rises
* and the swing stays 400 mV.
xload vdd rep trim_n0 trim_n1 trim_n2 trim_n3 vss comp vtune whirl_vco_load

* estimated wire load
cwire_tail tail vss 2f
.ends whirl_vco_replica
