whirl-clock vco loop: whirl_vco's replica-bias loop gain at a fixed vctrl, broken at the op-amp input
.include cells/whirl_bias.spice
.include cells/whirl_opamp.spice
.include cells/whirl_vco_core.spice
.include cells/whirl_conv.spice
.include cells/whirl_tempco.spice
.include cells/whirl_servo.spice
.include cells/whirl_vtoi.spice
.include benches/sources.spice

.param vctrl=0.5
vcontrol vctrl 0 dc {vctrl}

* injection as in the loop bench of whirl_top
vinject sense_rep rep dc 0 ac 1

xbias vdd 0 vbn whirl_bias
xopamp vdd 0 sense_rep vref vtail vbn whirl_opamp
xcore vdd 0 vtail trim0 trim1 trim2 trim3 rep outp outn vcomp vtune sense whirl_vco_core
xtempco vdd 0 vtail rep vcomp whirl_tempco
xconv vdd 0 outp outn vbn clk whirl_conv
xservo vdd 0 sense vref vtune vbn whirl_servo
xvtoi vdd 0 vctrl vref trim0 trim1 trim2 trim3 vbn sense whirl_vtoi
cclk clk 0 20f

.control
set num_threads=1
op
let rep_offset = 1000*(v(rep) - v(vref))

ac dec 40 10 1g
let gain = -v(rep)/v(sense_rep)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac gain_low find gain_db at=10
meas ac crossing when gain_db=0 fall=1
meas ac phase_crossing find phase_deg at=crossing
let pm_deg = 180 + phase_crossing
let ugf_mhz = crossing/1e6
let dc_gain_db = gain_low
let rep_offset_mv = op1.rep_offset
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "rep_offset_mv = $&rep_offset_mv"
.endc
.end
