whirl-clock servo loop: loop gain of the tuning servo at its sense pin, by two injections
.include cells/whirl_servo.spice
.include benches/servo_fixture.spice

vsupply vdd 0 dc {vdd}

* Control current at the corner's low end (end 0) or its clamp (end 1), or, where
* control_ua is given, that current, for the ends of the span over every corner and code.
.param end=0
.param control_ua=0
.param ictrl={control_ua>0?control_ua*1e-6:end*(iclamp-ilow)+ilow}

* The sense pin carries the servo's sense load beside the input gate, so a series
* source alone would not open the loop at a high impedance. Middlebrook's method
* injects a voltage and then a current at the same point and combines the two ratios.
vinject amp_in sense dc 0 ac 1
iinject 0 sense dc 0 ac 0
vservo_supply vdd servo_vdd 0
xservo servo_vdd 0 amp_in vref vtune vbn whirl_servo

.control
set num_threads=1
op
let sense_offset_mv = 1000*(v(sense) - v(vref))
let supply_ua = 1e6*i(vservo_supply)
let vtune_v = v(vtune)
echo "vtune_v = $&vtune_v"
echo "sense_offset_mv = $&sense_offset_mv"
echo "supply_ua = $&supply_ua"

* first the voltage, then the current
ac dec 40 1k 10g
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1k 10g
let tv = -ac1.v(sense)/ac1.v(amp_in)
let ix = -ac2.i(vinject)
let ti = (1 - ix)/ix
let gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1k
meas ac crossing when gain_db=0 fall=1
meas ac phase_crossing find phase_deg at=crossing
let pm_deg = 180 + phase_crossing
let ugf_mhz = crossing/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
