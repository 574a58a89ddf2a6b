whirl-clock vco osc: whirl_vco after a supply ramp at a fixed vctrl, clock into standard cells
.include cells/whirl_vco.spice
.include benches/sources.spice
.include benches/clock_load.spice

.options klu

* control input, ground-referred as from the user's filter
.param vctrl=0.5
vcontrol vctrl 0 dc {vctrl}

xdut vdd 0 vref trim0 trim1 trim2 trim3 clk vctrl whirl_vco

* The ring's outputs are kept for their swing, which the replica loop holds across the
* tuning range only while the replica's load is tuned like the ring's.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vip) v(xdut.outp) v(xdut.outn)
tran 1n 6u
wrdata osc.txt v(clk) v(vdd) i(vip)
wrdata ring.txt v(xdut.outp) v(xdut.outn) v(vdd)
.endc
.end
