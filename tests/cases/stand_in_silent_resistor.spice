* stand-in header whose res_high_po makes no noise
.temp 27
.param vdd=1.8
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rbody r0 r1 {325*l/w} noisy=0
.ends
