* stand-in leaf cell for the trim and model bench tests
* A behavioural clock runs at 9.9 MHz / r(code) at 27 C, where the relative load r
* falls from 1.32 at code 0 to 0.72 at code 15 in steps of 0.04. It runs 0.1 % faster
* for each degree below 27 C and 0.1 % slower for each degree above.
.subckt stand_in_ring vdd vss trim0 trim1 trim2 trim3 clk
.param fnom=9.9e6
bclk clk vss v = v(vdd) * (0.5 + 0.5 * tanh(6 * sin(2 * 3.14159265358979 * time * fnom * (1 - 0.001 * (temper - 27))
+ / (0.72 + 0.04 * (15 - u(v(trim0) - 0.9) - 2 * u(v(trim1) - 0.9) - 4 * u(v(trim2) - 0.9) - 8 * u(v(trim3) - 0.9))))))
rbias vdd vss 12k
.ends
