* whirl_vco_ring: four tuned stages, inverted at the wrap, with the trim inverters
.subckt whirl_vco_ring vdd vss vtail trim0 trim1 trim2 trim3 trim_n0 trim_n1 trim_n2 trim_n3 outp outn comp vtune

* stages, crossed at the wrap
xstage1 vdd vss outn outp p1 n1 vtail trim_n0 trim_n1 trim_n2 trim_n3 comp vtune whirl_vco_stage
xstage2 vdd vss p1 n1 p2 n2 vtail trim_n0 trim_n1 trim_n2 trim_n3 comp vtune whirl_vco_stage
xstage3 vdd vss p2 n2 p3 n3 vtail trim_n0 trim_n1 trim_n2 trim_n3 comp vtune whirl_vco_stage
xstage4 vdd vss p3 n3 outp outn vtail trim_n0 trim_n1 trim_n2 trim_n3 comp vtune whirl_vco_stage

* trim inverters of whirl_ring
xinv_p0 trim_n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_n0 trim_n0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p1 trim_n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_n1 trim_n1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p2 trim_n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_n2 trim_n2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p3 trim_n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_n3 trim_n3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends whirl_vco_ring
