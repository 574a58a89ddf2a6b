* stand-in for the header that signoff writes at a corner
.option seed=1
.temp 27
.param vdd=1.8
