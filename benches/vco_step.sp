whirl-clock vco step: clock period through a 50 mV step of vctrl at code 8
.include cells/whirl_vco.spice
.include benches/sources.spice
.include benches/clock_load.spice

.options klu

* The step lands in the middle of the range, from 0.45 to 0.5 V, long after start-up.
.param vctrl=0.45
.param vstep=0.05
.param step_at=3u
vcontrol vctrl 0 dc {vctrl} pwl(0 {vctrl} {step_at} {vctrl} {step_at+1n} {vctrl+vstep})

xdut vdd 0 vref trim0 trim1 trim2 trim3 clk vctrl whirl_vco

* The time step is held to 0.5 ns, half the osc bench's, since the row reads a change of
* the period within 1 %.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vip) v(vctrl)
tran 0.5n 6u 0 0.5n
wrdata vstep.txt v(clk) v(vdd) i(vip) v(vctrl)
.endc
.end
