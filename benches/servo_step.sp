whirl-clock servo step: vtune and a load device's current after steps of the control current
.include cells/whirl_servo.spice
.include benches/servo_fixture.spice

vsupply vdd 0 dc {vdd}
xservo vdd 0 sense vref vtune vbn whirl_servo

* Steps of a twelfth of the span at tt (0.45 to 3.3 uA), up and back down at the low
* end and down and back up at the top, each given 2 us.
.param low=0.45u
.param top=3.3u
.param step={(top-low)/12}
.param edge=1n
.param ictrl={low}
iin_step vdd sink_gate pwl(0 0 1u 0 {1u+edge} {step} 3u {step} {3u+edge} 0
+ 5u 0 5.5u {top-low} 7u {top-low} {7u+edge} {top-low-step} 9u {top-low-step} {9u+edge} {top-low})

.options reltol=1e-5 abstol=1e-14 vntol=1e-8

.control
set num_threads=1
save v(vtune) i(vload1)
tran 0.5n 11u 0 1n

let worst_vtune = 0
let worst_load = 0
foreach start 1u 3u 7u 9u
  let t0 = $start
  let t_end = t0 + 1.9u
  meas tran vtune_before find v(vtune) at=$&t0
  meas tran vtune_after find v(vtune) at=$&t_end
  meas tran load_before find i(vload1) at=$&t0
  meas tran load_after find i(vload1) at=$&t_end
  let vtune_error = abs(v(vtune) - vtune_after)/abs(vtune_after - vtune_before)
  let load_error = abs(i(vload1) - load_after)/abs(load_after - load_before)
  meas tran vtune_settled when vtune_error=0.01 cross=last from=$&t0 to=$&t_end
  meas tran load_settled when load_error=0.01 cross=last from=$&t0 to=$&t_end
  let vtune_ns = 1e9*(vtune_settled - t0)
  let load_ns = 1e9*(load_settled - t0)
  let vtune_step_mv = 1000*(vtune_after - vtune_before)
  echo "step at $start: vtune moves $&vtune_step_mv mV, settles in $&vtune_ns ns, load current in $&load_ns ns"
  if vtune_ns > worst_vtune
    let worst_vtune = vtune_ns
  end
  if load_ns > worst_load
    let worst_load = load_ns
  end
end
echo "settle_vtune_ns = $&worst_vtune"
echo "settle_load_ns = $&worst_load"
.endc
.end
