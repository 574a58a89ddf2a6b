whirl-clock vco servo: the tuning servo's loop gain at a fixed vctrl, broken at the servo's input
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

* The servo's sense pin carries its 300 kOhm tie to vref beside the input gate, so a
* series source alone would not open the loop at a high impedance. Middlebrook's method
* injects a voltage and then a current at the same point and combines the two ratios.
vinject servo_in sense dc 0 ac 1
iinject 0 sense dc 0 ac 0

xbias vdd 0 vbn whirl_bias
xopamp vdd 0 rep vref vtail vbn whirl_opamp
xcore vdd 0 vtail trim0 trim1 trim2 trim3 rep outp outn vcomp vtune sense whirl_vco_core
xtempco vdd 0 vtail rep vcomp whirl_tempco
xconv vdd 0 outp outn vbn clk whirl_conv
xservo vdd 0 servo_in vref vtune vbn whirl_servo
xvtoi vdd 0 vctrl vref trim0 trim1 trim2 trim3 vbn sense whirl_vtoi
cclk clk 0 20f

.control
set num_threads=1
op
let sense_offset = 1000*(v(sense) - v(vref))
let vtune_v = v(vtune)

ac dec 40 10 1g
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 10 1g
let voltage_ratio = -ac1.v(sense)/ac1.v(servo_in)
let current_in = -ac2.i(vinject)
let current_ratio = (1 - current_in)/current_in
let gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac gain_low find gain_db at=10
meas ac crossing when gain_db=0 fall=1
meas ac phase_crossing find phase_deg at=crossing
let pm_deg = 180 + phase_crossing
let ugf_mhz = crossing/1e6
let dc_gain_db = gain_low
let sense_offset_mv = op1.sense_offset
let vtune_op = op1.vtune_v
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "sense_offset_mv = $&sense_offset_mv"
echo "vtune_v = $&vtune_op"
.endc
.end
