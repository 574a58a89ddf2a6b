* stand-in clock load
cload clk 0 20f
