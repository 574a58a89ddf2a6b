* whirl_core: ring and replica, the drawn cell
.include whirl_load.spice
.include whirl_stage.spice
.include whirl_ring.spice
.include whirl_replica.spice
.subckt whirl_core vdd vss vtail trim0 trim1 trim2 trim3 rep outp outn vcomp
xring vdd vss vtail trim0 trim1 trim2 trim3 trim_n0 trim_n1 trim_n2 trim_n3 outp outn vcomp whirl_ring
xreplica vdd vss vtail trim_n0 trim_n1 trim_n2 trim_n3 rep vcomp whirl_replica
.ends whirl_core
