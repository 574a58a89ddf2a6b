* whirl_stage: one delay stage of the ring
.subckt whirl_stage vdd vss inp inn outp outn vtail trim_n0 trim_n1 trim_n2 trim_n3 comp

* pair, 10 uA a side at the crossing in moderate inversion (gm/ID near 20)
* Each device is written as the two fingers that the layout draws, so that the kit's
* 3 um and 4 um bins apply here as in the extracted core. Written as one 6 um device,
* the schematic ring ran 6 % faster than the drawn one at ff.
xpair_p_a outn inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xpair_p_b outn inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xpair_n_a outp inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33
xpair_n_b outp inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.495 as=0.495 pd=3.33 ps=3.33

* tail, long so the four ring tails and the replica tail stay equal
xtail_a tail vtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.66 as=0.66 pd=4.33 ps=4.33
xtail_b tail vtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.66 as=0.66 pd=4.33 ps=4.33

* trimmed loads
xload_p vdd outp trim_n0 trim_n1 trim_n2 trim_n3 vss comp whirl_load
xload_n vdd outn trim_n0 trim_n1 trim_n2 trim_n3 vss comp whirl_load

* node capacitors, bottom plate on vdd so a supply step moves both ends together
* 21.5 um leaves room for the drawn wiring and the compensating device on each node,
* and places the slow corner inside its trim step.
xcap_p outp vdd sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcap_n outn vdd sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
.ends whirl_stage
