whirl-clock vtoi_string: the control and reference strings against the load of whirl_vco
.include cells/whirl_bias.spice
.include cells/whirl_vtoi.spice
.include cells/whirl_vco_load.spice
.include benches/sources.spice

* the block itself, so that the row sees the listed cell; vctrl at 0.5 V
xbias vdd 0 vbn whirl_bias
xvtoi vdd 0 vctrl vref trim0 trim1 trim2 trim3 vbn iout whirl_vtoi
vctrl vctrl 0 0.5
esense sense 0 ref_open 0 1
vsense sense iout 0

etrim_n0 trim_n0 0 vdd 0 {1-bit0}
etrim_n1 trim_n1 0 vdd 0 {1-bit1}
etrim_n2 trim_n2 0 vdd 0 {1-bit2}
etrim_n3 trim_n3 0 vdd 0 {1-bit3}

* load with its node at the replica's level, vdd - 0.4 V
eload_node load_node 0 ref_open 0 1
vload vdd load_top 0
xload load_top load_node trim_n0 trim_n1 trim_n2 trim_n3 0 vdd vdd whirl_vco_load

* control string with its top at 0.5 V, reference string across vdd - vref
vcontrol control_top 0 0.5
xcontrol control_top 0 trim0 trim1 trim2 trim3 whirl_vtoi_control_string
vreference vdd reference_top 0
xreference reference_top ref_open trim_n0 trim_n1 trim_n2 trim_n3 0 whirl_vtoi_reference_string

.control
set num_threads=1
foreach code 0 8 15
  alterparam code=$code
  reset
  op
  let load = 0.4/i(vload)/1000
  let control_copy = 0.5/(-i(vcontrol))/2000
  let reference_copy = 0.4/i(vreference)/4000
  let control_ratio = control_copy/load
  let reference_ratio = reference_copy/load
  let control_from_4p03_pct = 100*(control_ratio/4.03 - 1)
  echo "load_kohm_code$code = $&load"
  echo "control_ratio_code$code = $&control_ratio"
  echo "reference_ratio_code$code = $&reference_ratio"
  echo "control_from_4p03_pct_code$code = $&control_from_4p03_pct"
end
.endc
.end
