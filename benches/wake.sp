whirl-clock wake: clock start-up after the supply ramp, code 8
.include cells/whirl_top.spice
.include benches/sources.spice
.include benches/clock_load.spice

* KLU, the sparse solver, runs the extracted whole IP about a fifth faster
.options klu

xdut vdd 0 vref trim0 trim1 trim2 trim3 clk whirl_top

* A 1 ns time step spreads single periods by about 0.25 %, so the time step is held
* to 0.2 ns. The settled clock then runs about 0.24 % faster than in the osc bench.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vip)
tran 0.2n 5u 0 0.2n
wrdata wake.txt v(clk) v(vdd) i(vip)
.endc
.end
