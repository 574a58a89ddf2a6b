* whirl-clock clock load: one clkbuf_4 into four flop clock pins
vload vdd_load 0 dc {supply} pwl(0 0 {ramp} {supply})
cclk clk 0 20f
xbuffer clk 0 0 vdd_load vdd_load clk_tree sky130_fd_sc_hd__clkbuf_4
xflop0 clk_tree 0 0 0 vdd_load vdd_load q0 sky130_fd_sc_hd__dfxtp_1
xflop1 clk_tree 0 0 0 vdd_load vdd_load q1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk_tree 0 0 0 vdd_load vdd_load q2 sky130_fd_sc_hd__dfxtp_1
xflop3 clk_tree 0 0 0 vdd_load vdd_load q3 sky130_fd_sc_hd__dfxtp_1
