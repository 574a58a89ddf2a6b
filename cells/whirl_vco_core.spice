* whirl_vco_core: tuned ring and replica, with the servo's sensing device beside the loads
.include whirl_vco_load.spice
.include whirl_vco_stage.spice
.include whirl_vco_ring.spice
.include whirl_vco_replica.spice
.subckt whirl_vco_core vdd vss vtail trim0 trim1 trim2 trim3 rep outp outn vcomp vtune sense
xring vdd vss vtail trim0 trim1 trim2 trim3 trim_n0 trim_n1 trim_n2 trim_n3 outp outn vcomp vtune whirl_vco_ring
xreplica vdd vss vtail trim_n0 trim_n1 trim_n2 trim_n3 rep vcomp vtune whirl_vco_replica

* The tenth tuning device, one unit of the loads' three. The servo holds its drain at
* vref, so each load's device carries three times the control current at that drain.
xsense_a sense vtune sense_upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_b sense_upper vtune sense_lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_c sense_lower vtune vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cwire_vtune vtune vss 20f
cwire_sense sense vss 5f
.ends whirl_vco_core
