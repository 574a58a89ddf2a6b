* stand-in for whirl_top
* The bench must drop this include, because the leaf cells come from its netlist.
.include stand_in_cells.spice

.subckt whirl_top vdd vss vref trim0 trim1 trim2 trim3 clk
xring vdd vss trim0 trim1 trim2 trim3 clk stand_in_ring
rref vref vss 100k
.ends
