whirl-clock step: clock period through a 100 mV supply step up and back down
.include cells/whirl_top.spice
.include benches/clock_load.spice

.param code=8
.param supply={vdd}
.param ramp=0.5u
.param step=0.1
.param edge=10n
.param step_up=3u
.param step_down=6u
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* The supply carries the step, so the deck has its own copy of the bench sources.
* The reference and trim pins follow vdd as they do there, and the clock load keeps
* its own steady supply.
vip vdd 0 dc {supply} pwl(0 0 {ramp} {supply} {step_up} {supply} {step_up+edge} {supply+step}
+ {step_down} {supply+step} {step_down+edge} {supply})

* reference 0.4 V below vdd, through 10 kOhm
eref ref_source 0 vdd 0 1
vdrop ref_source ref_open 0.4
rref ref_open vref 10k

* trim pins from vdd or ground through 1 kOhm
etrim0 trim_source0 0 vdd 0 {bit0}
etrim1 trim_source1 0 vdd 0 {bit1}
etrim2 trim_source2 0 vdd 0 {bit2}
etrim3 trim_source3 0 vdd 0 {bit3}
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k

* KLU, the sparse solver, runs the extracted whole IP about a fifth faster
.options klu

xdut vdd 0 vref trim0 trim1 trim2 trim3 clk whirl_top

* A 1 ns time step spreads single periods by about 0.25 %, as much as the shift to
* be measured, so the time step is held to 0.2 ns.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vip)
tran 0.2n 9u 0 0.2n
wrdata step.txt v(clk) v(vdd) i(vip)
.endc
.end
