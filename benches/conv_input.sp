whirl-clock conv_input: capacitance that the converter puts on the ring's last outputs
.include cells/whirl_bias.spice
.include cells/whirl_conv.spice

vsupply vdd 0 {vdd}
xbias vdd 0 vbn whirl_bias

* Both inputs sit at the ring's mean level, half the 0.4 V swing below vdd. The AC drive
* on one input at a time reads its capacitance, the follower's bootstrap included.
vinp inp 0 dc {vdd-0.2} ac 1
vinn inn 0 dc {vdd-0.2}
xconv vdd 0 inp inn vbn clk whirl_conv
cclk clk 0 20f

.control
set num_threads=1
op
ac lin 1 10meg 10meg
let cin_p = abs(imag(i(vinp)))/(2*pi*10e6)
let cp_ff = 1e15*cin_p
echo "inp_ff = $&cp_ff"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 10meg 10meg
let cin_n = abs(imag(i(vinn)))/(2*pi*10e6)
let cn_ff = 1e15*cin_n
echo "inn_ff = $&cn_ff"
.endc
.end
