whirl-clock vco input: the current into vctrl at both ends of its range and at vdd
.include cells/whirl_vco.spice
.include benches/sources.spice
.include benches/clock_load.spice

.param vctrl=0.2
vcontrol vctrl 0 dc {vctrl}

xdut vdd 0 vref trim0 trim1 trim2 trim3 clk vctrl whirl_vco

* Operating points only. vctrl drives gates, so its current is the gates' leakage,
* which does not depend on whether the ring runs.
.control
set num_threads=1
op
let low = abs(i(vcontrol))
alter vcontrol dc = 0.8
op
let high = abs(i(vcontrol))
alter vcontrol dc = $&op1.vdd
op
let rail = abs(i(vcontrol))
let input_na = 1e9*max(max(op1.low, op2.high), rail)
echo "input_na = $&input_na"
.endc
.end
