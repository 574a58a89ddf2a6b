* stand-in header whose res_high_po has a noiseless half
.temp 27
.param vdd=1.8
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rnoisy r0 half {162.5*l/w}
rquiet half r1 {162.5*l/w} noisy=0
.ends
