* stand-in header with a plain resistor for res_high_po, at 85 C
.temp 85
.param vdd=1.8
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rbody r0 r1 {325*l/w}
.ends
