whirl-clock vtoi_dc: control current against vctrl at codes 0, 8 and 15
.include cells/whirl_bias.spice
.include cells/whirl_vtoi.spice
.include cells/whirl_vco_load.spice
.include benches/sources.spice

* The block's own supply, so its current leaves out whirl_bias's
vblock vdd vdd_block 0
xbias vdd 0 vbn whirl_bias
xvtoi vdd_block 0 vctrl vref trim0 trim1 trim2 trim3 vbn iout whirl_vtoi
vctrl vctrl 0 0

* iout held at the open reference, vdd - 0.4 V
esense sense 0 ref_open 0 1
vsense sense iout 0

* one load of whirl_vco beside it, for the code's ratio
etrim_n0 trim_n0 0 vdd 0 {1-bit0}
etrim_n1 trim_n1 0 vdd 0 {1-bit1}
etrim_n2 trim_n2 0 vdd 0 {1-bit2}
etrim_n3 trim_n3 0 vdd 0 {1-bit3}
eload_node load_node 0 ref_open 0 1
vload vdd load_top 0
xload load_top load_node trim_n0 trim_n1 trim_n2 trim_n3 0 vdd vdd whirl_vco_load

.control
set num_threads=1
save i(vsense) i(vblock) i(vctrl) i(vload) v(vdd) v(xvtoi.control_top) v(xvtoi.amp_source)
op
let supply_level = v(vdd)
set supply_level = $&supply_level

* code 8 last, so its sweep stays for the figures below
foreach code 0 15 8
  alterparam code=$code
  reset
  dc vctrl 0 $supply_level 5m
  let top = length(v(vdd)) - 1
  let current = 1e6*i(vsense)
  let step = 1000*(current[1,top] - current[0,top - 1])
  let i_0p8 = current[160]
  let r_load = 0.4/i(vload)[160]
  set i_0p8_$code = $&i_0p8
  set r_load_$code = $&r_load
  let monotonic = vecmin(step)
  echo "monotonic_na_code$code = $&monotonic"
end

* code tracking against the load
let ratio_code0 = $i_0p8_0/$i_0p8_8
let ratio_code15 = $i_0p8_15/$i_0p8_8
let load_ratio_code0 = $r_load_8/$r_load_0
let load_ratio_code15 = $r_load_8/$r_load_15
let tracking_code0_pct = 100*(ratio_code0/load_ratio_code0 - 1)
let tracking_code15_pct = 100*(ratio_code15/load_ratio_code15 - 1)
echo "ratio_code0 = $&ratio_code0"
echo "load_ratio_code0 = $&load_ratio_code0"
echo "tracking_code0_pct = $&tracking_code0_pct"
echo "ratio_code15 = $&ratio_code15"
echo "load_ratio_code15 = $&load_ratio_code15"
echo "tracking_code15_pct = $&tracking_code15_pct"

* transfer at code 8
let i_0p2 = current[40]
let i_0p5 = current[100]
let i_0p8 = current[160]
let i_vdd = current[top]
let i_peak = vecmax(current[160,top])
let clamp_pct = 100*i_vdd/i_0p8
let peak_pct = 100*i_peak/i_0p8
let slope = (current[140] - current[60])/0.4
let v0 = 0.3 - current[60]/slope
echo "i_0p2_ua = $&i_0p2"
echo "i_0p5_ua = $&i_0p5"
echo "i_0p8_ua = $&i_0p8"
echo "i_vdd_ua = $&i_vdd"
echo "clamp_pct = $&clamp_pct"
echo "peak_pct = $&peak_pct"
echo "v0 = $&v0"

* straight line through 0.3 and 0.7 V, from 0.25 to 0.8 V
let sweep = v(vctrl)[50,160]
let line = current[60] + slope*(sweep - 0.3)
let deviation = current[50,160] - line
let linearity_fs_pct = 100*vecmax(abs(deviation))/i_0p8
let linearity_local_pct = 100*vecmax(abs(deviation)/line)
echo "linearity_fs_pct = $&linearity_fs_pct"
echo "linearity_local_pct = $&linearity_local_pct"

* headroom at 0.85 V
let follow_error_mv = 1000*(v(xvtoi.control_top)[170] - v(vctrl)[170])
let tail_vsd = v(vdd)[170] - v(xvtoi.amp_source)[170]
let i_0p85_linear_pct = 100*(current[170] - current[160])/(0.05*slope)
let follow_low_mv = 1000*(v(xvtoi.control_top)[40] - v(vctrl)[40])
echo "follow_error_mv = $&follow_error_mv"
echo "follow_low_mv = $&follow_low_mv"
echo "tail_vsd = $&tail_vsd"
echo "i_0p85_linear_pct = $&i_0p85_linear_pct"

* supply and input
let supply_0p8_ua = 1e6*i(vblock)[160]
let supply_vdd_ua = 1e6*i(vblock)[top]
let input_na = 1e9*vecmax(abs(i(vctrl)))
echo "supply_0p8_ua = $&supply_0p8_ua"
echo "supply_vdd_ua = $&supply_vdd_ua"
echo "input_na = $&input_na"

* iout from 1.1 V to vdd at vctrl 0.8 V
alter vctrl dc = 0.8
op
let reference_level = v(ref_open)
let iout_high = reference_level - v(vdd)
let iout_low = reference_level - 1.1
let i_at_vref = 1e6*i(vsense)
set iout_high = $&iout_high
set iout_low = $&iout_low
set i_at_vref = $&i_at_vref
dc vsense $iout_high $iout_low 10m
let current = 1e6*i(vsense)
let output_change_pct = 100*(vecmax(current) - vecmin(current))/$i_at_vref
echo "output_change_pct = $&output_change_pct"
.endc
.end
