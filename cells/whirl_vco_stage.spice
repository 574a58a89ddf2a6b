* whirl_vco_stage: one delay stage of whirl_vco's ring
.subckt whirl_vco_stage vdd vss inp inn outp outn vtail trim_n0 trim_n1 trim_n2 trim_n3 comp vtune

* pair and tail of whirl_stage
xpair_p_a outn inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xpair_p_b outn inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xpair_n_a outp inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xpair_n_b outp inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xtail_a tail vtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.66 as=0.66 pd=4.33 ps=4.33
xtail_b tail vtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.66 as=0.66 pd=4.33 ps=4.33

* loads with their tuning devices
xload_p vdd outp trim_n0 trim_n1 trim_n2 trim_n3 vss comp vtune whirl_vco_load
xload_n vdd outn trim_n0 trim_n1 trim_n2 trim_n3 vss comp vtune whirl_vco_load

* node capacitors of whirl_stage
xcap_p outp vdd sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcap_n outn vdd sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

* estimated wire load
cwire_tail tail vss 2f
.ends whirl_vco_stage
