whirl-clock vco wake: whirl_vco's clock start-up after the supply ramp at a fixed vctrl, code 8
.include cells/whirl_vco.spice
.include benches/sources.spice
.include benches/clock_load.spice

.options klu

.param vctrl=0.5
vcontrol vctrl 0 dc {vctrl}

xdut vdd 0 vref trim0 trim1 trim2 trim3 clk vctrl whirl_vco

* Time step of the osc bench rather than whirl_top's 0.2 ns, for CI time. The first-period
* ratio compares periods of the same run, so the step's small bias on the period cancels.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vip)
tran 1n 5u
wrdata wake.txt v(clk) v(vdd) i(vip)
.endc
.end
