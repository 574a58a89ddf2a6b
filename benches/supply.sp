whirl-clock supply: frequency at five supplies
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
foreach point 1.62 1.71 1.8 1.89 1.98
  alterparam supply = $point
  reset
  tran 1n 6u
  wrdata supply_{$point}.txt v(clk) v(vdd) i(vip)
end
.endc
.end
