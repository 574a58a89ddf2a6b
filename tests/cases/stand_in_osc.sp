* whirl-clock stand-in oscillator bench
.include cells/whirl_top.spice
.include stand_in_load.spice

.param code=8

* Supply ramp and the IP's supply source
vip vdd 0 pwl(0 0 200n {vdd})
vref vref 0 {vdd - 0.4}

* Trim pins from the code
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}

xdut vdd 0 vref trim0 trim1 trim2 trim3 clk whirl_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vip)
tran 1n 2.6u 0 1n
wrdata osc.txt v(clk) v(vdd) i(vip)
.endc
.end
