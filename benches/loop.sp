whirl-clock loop: replica-bias loop gain, broken at the op-amp input
.include cells/whirl_bias.spice
.include cells/whirl_opamp.spice
.include cells/whirl_core.spice
.include cells/whirl_conv.spice
.include cells/whirl_tempco.spice
.include benches/sources.spice

* The loop is opened by a series source between rep and the op-amp's inp. That gate
* draws no current, so the injection sees a high-impedance load and the ratio is the
* loop gain itself.
vinject sense rep dc 0 ac 1

xbias vdd 0 vbn whirl_bias
xopamp vdd 0 sense vref vtail vbn whirl_opamp
xcore vdd 0 vtail trim0 trim1 trim2 trim3 rep outp outn vcomp whirl_core
xtempco vdd 0 vtail rep vcomp whirl_tempco
xconv vdd 0 outp outn vbn clk whirl_conv
cclk clk 0 20f

.control
set num_threads=1
op
let vds_plus = v(xopamp.first_stage) - v(xopamp.tail)
let vds_minus = v(xopamp.mirror) - v(xopamp.tail)
let rep_offset = 1000*(v(rep) - v(vref))

ac dec 40 10 1g
let gain = -v(rep)/v(sense)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac gain_low find gain_db at=10
meas ac crossing when gain_db=0 fall=1
meas ac phase_crossing find phase_deg at=crossing
let pm_deg = 180 + phase_crossing
let ugf_mhz = crossing/1e6
let dc_gain_db = gain_low
let pair_vds_v = min(op1.vds_plus, op1.vds_minus)
let rep_offset_mv = op1.rep_offset
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "pair_vds_v = $&pair_vds_v"
echo "rep_offset_mv = $&rep_offset_mv"
.endc
.end
