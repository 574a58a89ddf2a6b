whirl-clock servo ratio: each load device's current against n times the control current
.include cells/whirl_servo.spice
.include benches/servo_fixture.spice

vsupply vdd 0 dc {vdd}
vservo_supply vdd servo_vdd 0
xservo servo_vdd 0 sense vref vtune vbn whirl_servo

* a small current forced into sense, for the servo's highest vtune
ipush vdd sense dc 0

* control current at the corner's low end (end 0) or its clamp (end 1)
.param end=0
.param ictrl={end*(iclamp-ilow)+ilow}

.control
set num_threads=1
op
let control = i(vsink)
let load_worst = 0
let load_mean = 0
foreach k 1 2 3 4 5 6 7 8 9
  let ratio = i(vload$k)/(3*control)
  let error = 100*(ratio - 1)
  let load_mean = load_mean + error/9
  if abs(error) > abs(load_worst)
    let load_worst = error
  end
end
let spread = 0
foreach k 1 2 3 4 5 6 7 8 9
  let spread = spread + (100*(i(vload$k)/(3*control) - 1) - load_mean)^2/9
end
let load_spread_pct = sqrt(spread)
let ratio1_error = 100*(i(vload1)/(3*control) - 1)
let ratio_error_pct = load_worst
let ratio_mean_pct = load_mean
let tenth_error_pct = 100*(i(vtenth)/control - 1)
let sense_offset_mv = 1000*(v(sense) - v(vref))
let vtune_v = v(vtune)
let supply_ua = 1e6*i(vservo_supply)
let control_ua = 1e6*control
let vdsat_tenth = abs(@m.xtentha.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_load = abs(@m.xload1_1a.msky130_fd_pr__pfet_01v8[vdsat])
let vgs_tenth = v(vdd) - v(vtune)
let vth_tenth = abs(@m.xtentha.msky130_fd_pr__pfet_01v8[vth])
let vds_tenth = v(vdd) - v(sense)
echo "ratio_error_pct = $&ratio_error_pct"
echo "ratio_mean_pct = $&ratio_mean_pct"
echo "ratio1_error_pct = $&ratio1_error"
echo "load_spread_pct = $&load_spread_pct"
echo "tenth_error_pct = $&tenth_error_pct"
echo "sense_offset_mv = $&sense_offset_mv"
echo "vtune_v = $&vtune_v"
echo "supply_ua = $&supply_ua"
echo "control_ua = $&control_ua"
echo "vdsat_tenth_v = $&vdsat_tenth"
echo "vdsat_load_v = $&vdsat_load"
echo "vsg_tenth_v = $&vgs_tenth"
echo "vth_tenth_v = $&vth_tenth"
echo "vsd_tenth_v = $&vds_tenth"

* drain capacitance of one load device at vref
alter vload1 ac = 1
ac lin 1 1meg 1meg
let load_drain_ff = abs(imag(i(vload1)))/(2*pi*1e6)*1e15
echo "load_drain_ff = $&load_drain_ff"

* the whole span of the control current, and none at all
alter iin dc = 6u
op
let vtune_6ua_v = v(vtune)
let ratio_6ua_pct = 100*(i(vload1)/(3*i(vsink)) - 1)
echo "vtune_6ua_v = $&vtune_6ua_v"
echo "ratio_6ua_pct = $&ratio_6ua_pct"

alter iin dc = 0.2u
op
let vtune_0p2ua_v = v(vtune)
let ratio_0p2ua_pct = 100*(i(vload1)/(3*i(vsink)) - 1)
echo "vtune_0p2ua_v = $&vtune_0p2ua_v"
echo "ratio_0p2ua_pct = $&ratio_0p2ua_pct"

alter iin dc = 0
op
let vtune_off_v = v(vtune)
let headroom_off_v = v(vdd) - v(vtune)
let load_off_na = 1e9*i(vload1)
echo "vtune_off_v = $&vtune_off_v"
echo "vdd_minus_vtune_off_v = $&headroom_off_v"
echo "load_off_na = $&load_off_na"

alter ipush dc = 10n
op
let vtune_max_v = v(vtune)
let vdd_minus_vtune_max_v = v(vdd) - v(vtune)
echo "vtune_max_v = $&vtune_max_v"
echo "vdd_minus_vtune_max_v = $&vdd_minus_vtune_max_v"
.endc
.end
