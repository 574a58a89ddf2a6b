* whirl_vco: the voltage-controlled variant
.include whirl_bias.spice
.include whirl_opamp.spice
.include whirl_vco_core.spice
.include whirl_conv.spice
.include whirl_tempco.spice
.include whirl_servo.spice
.include whirl_vtoi.spice
.subckt whirl_vco vdd vss vref trim0 trim1 trim2 trim3 clk vctrl
xbias vdd vss vbn whirl_bias
xopamp vdd vss rep vref vtail vbn whirl_opamp
xcore vdd vss vtail trim0 trim1 trim2 trim3 rep outp outn vcomp vtune sense whirl_vco_core
xtempco vdd vss vtail rep vcomp whirl_tempco
xconv vdd vss outp outn vbn clk whirl_conv
xservo vdd vss sense vref vtune vbn whirl_servo
xvtoi vdd vss vctrl vref trim0 trim1 trim2 trim3 vbn sense whirl_vtoi
.ends whirl_vco
