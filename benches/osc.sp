whirl-clock osc: whole IP after a supply ramp, clock into standard cells
.include cells/whirl_top.spice
.include benches/sources.spice
.include benches/clock_load.spice

* KLU, the sparse solver, runs the extracted whole IP about a fifth faster
.options klu

xdut vdd 0 vref trim0 trim1 trim2 trim3 clk whirl_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vip)
tran 1n 6u
wrdata osc.txt v(clk) v(vdd) i(vip)
.endc
.end
