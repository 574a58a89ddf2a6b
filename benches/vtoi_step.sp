whirl-clock vtoi_step: control current after a 50 mV step of vctrl
.include cells/whirl_bias.spice
.include cells/whirl_vtoi.spice
.include benches/sources.spice

xbias vdd 0 vbn whirl_bias
xvtoi vdd 0 vctrl vref trim0 trim1 trim2 trim3 vbn iout whirl_vtoi
vctrl vctrl 0 pwl(0 0.5 10u 0.5 10.001u 0.55)
esense sense 0 ref_open 0 1
vsense sense iout 0

* The step comes at 10 us, after start-up, which takes about 7 us at ss.

.control
set num_threads=1
save i(vsense) v(vctrl)
tran 1n 12u
let current = 1e6*i(vsense)
meas tran i_before find current at=9.99u
meas tran i_after find current at=12u
let error = abs(current - i_after)/i_after
meas tran crossing when error=0.01 fall=last
let settle_ns = 1e9*(crossing - 10u)
let step_ua = i_after - i_before
echo "i_before_ua = $&i_before"
echo "i_after_ua = $&i_after"
echo "step_ua = $&step_ua"
echo "settle_ns = $&settle_ns"
.endc
.end
