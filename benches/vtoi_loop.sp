whirl-clock vtoi_loop: loop gains of the control and reference amplifiers
.include cells/whirl_bias.spice
.include cells/whirl_vtoi.spice
.include benches/sources.spice

xbias vdd 0 vbn whirl_bias
xvtoi vdd 0 vctrl vref trim0 trim1 trim2 trim3 vbn iout whirl_vtoi
vctrl vctrl 0 dc 0.5 ac 1
esense sense_top 0 vdd 0 1
vsense_drop sense_top sense 0.4
vsense sense iout 0

* Each amplifier compares its input with the node it regulates, a gate each, so the
* response H of that node to the input gives the loop gain H/(1 - H).
* The reference loop is driven through the 10 kOhm in series with vref.
.control
set num_threads=1
save v(vctrl) v(vref) v(xvtoi.control_top) v(xvtoi.reference_foot)
foreach level 2 5 8
  alter vctrl dc = 0.$level
  ac dec 40 1k 1g
  let closed = v(xvtoi.control_top)/v(vctrl)
  let gain = closed/(1 - closed)
  let gain_db = db(gain)
  let phase_deg = 180/pi*cph(gain)
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_crossing find phase_deg at=crossing
  meas ac gain_low find gain_db at=1k
  let pm = 180 + phase_crossing
  let ugf = crossing/1e6
  echo "pm_deg_0p$level = $&pm"
  echo "ugf_mhz_0p$level = $&ugf"
  echo "dc_gain_db_0p$level = $&gain_low"
  destroy all
end

alter vctrl dc = 0.5
alter vctrl ac = 0
alter vdrop ac = 1
ac dec 40 1k 1g
let closed = v(xvtoi.reference_foot)/v(vref)
let gain = closed/(1 - closed)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac crossing when gain_db=0 fall=1
meas ac phase_crossing find phase_deg at=crossing
let pm = 180 + phase_crossing
let ugf = crossing/1e6
echo "reference_pm_deg = $&pm"
echo "reference_ugf_mhz = $&ugf"
.endc
.end
