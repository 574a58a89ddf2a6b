whirl-clock temp: frequency from -40 to 125 C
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
foreach celsius -40 -10 27 60 90 125
  option temp = $celsius
  tran 1n 6u
  wrdata temp_{$celsius}.txt v(clk) v(vdd) i(vip)
end
.endc
.end
