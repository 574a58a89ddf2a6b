whirl-clock bias start-up after a supply ramp

.include cells/whirl_bias.spice

.param ramp_us=1
.param settle_us=50
.csparam ramp_seconds={ramp_us*1e-6}
.csparam settle_seconds={settle_us*1e-6}

* cell under test, its supply ramps from 0 V and then holds
vsupply supply 0 pwl(0 0 {ramp_us*1e-6} {vdd})
xbias supply 0 vbn whirl_bias

* next stages: seven mirror units on their own ramping supply
vload load_supply 0 pwl(0 0 {ramp_us*1e-6} {vdd})
xmirror1 drain1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror2 drain2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror3 drain3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror4 drain4 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror5 drain5 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror6 drain6 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror7 drain7 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rload1 load_supply drain1 40k
rload2 load_supply drain2 40k
rload3 load_supply drain3 40k
rload4 load_supply drain4 40k
rload5 load_supply drain5 40k
rload6 load_supply drain6 40k
rload7 load_supply drain7 40k

* reference copy at full supply
* The intended operating point comes from this copy, held by .nodeset, so that it does
* not depend on the start-up. The cell under test gets no nodeset.
vsupply_reference supply_reference 0 {vdd}
xbias_reference supply_reference 0 vbn_reference whirl_bias
xmirror_reference1 drain_reference1 vbn_reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_reference2 drain_reference2 vbn_reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_reference3 drain_reference3 vbn_reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_reference4 drain_reference4 vbn_reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_reference5 drain_reference5 vbn_reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_reference6 drain_reference6 vbn_reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_reference7 drain_reference7 vbn_reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vload_reference load_reference 0 {vdd}
rload_reference1 load_reference drain_reference1 40k
rload_reference2 load_reference drain_reference2 40k
rload_reference3 load_reference drain_reference3 40k
rload_reference4 load_reference drain_reference4 40k
rload_reference5 load_reference drain_reference5 40k
rload_reference6 load_reference drain_reference6 40k
rload_reference7 load_reference drain_reference7 40k
.nodeset v(vbn_reference)=0.76 v(xbias_reference.gate_p)=0.65 v(xbias_reference.kick)=0

.control
set num_threads=1

* intended operating point
op
let current_reference = -i(vsupply_reference)
let kick_reference = v(xbias_reference.kick)
* A failed op can come back as a transient solution in the zero state, so the
* reference must show the core running and the start-up off.
if current_reference < 1e-6 or kick_reference > 0.1
  echo "startup: reference operating point not reached"
  quit 1
end
set reference_value = $&current_reference

* ramp and settle
let stop_time = ramp_seconds + settle_seconds
let window_start = stop_time - 10e-6
let step_max = ramp_seconds / 50
if step_max > 2e-6
  let step_max = 2e-6
end
if step_max < 2e-9
  let step_max = 2e-9
end
set stop_value = $&stop_time
set window_start = $&window_start
save i(vsupply)
tran $&step_max $&stop_time 0 $&step_max
if time[length(time) - 1] < $stop_value * 0.999
  echo "startup: transient stopped early"
  quit 1
end

* supply current over the last 10 us
let window = time ge $window_start
let current_settled = -mean(i(vsupply) * window) / mean(window)
let ratio = current_settled / $reference_value
print ratio
quit 0
.endc

.end
