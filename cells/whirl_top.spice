* whirl_top: the whole IP
.include whirl_bias.spice
.include whirl_opamp.spice
.include whirl_core.spice
.include whirl_conv.spice
.include whirl_tempco.spice
.subckt whirl_top vdd vss vref trim0 trim1 trim2 trim3 clk
xbias vdd vss vbn whirl_bias
xopamp vdd vss rep vref vtail vbn whirl_opamp
xcore vdd vss vtail trim0 trim1 trim2 trim3 rep outp outn vcomp whirl_core
xtempco vdd vss vtail rep vcomp whirl_tempco
xconv vdd vss outp outn vbn clk whirl_conv
.ends whirl_top
