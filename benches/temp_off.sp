whirl-clock temp_off: frequency from -40 to 125 C with the compensating devices held off
.include cells/whirl_bias.spice
.include cells/whirl_opamp.spice
.include cells/whirl_core.spice
.include cells/whirl_conv.spice
.include benches/sources.spice
.include benches/clock_load.spice

* KLU, the sparse solver, runs the extracted whole IP about a fifth faster
.options klu

* whirl_top with vcomp on vdd in place of whirl_tempco, so every compensating device is off
xbias vdd 0 vbn whirl_bias
xopamp vdd 0 rep vref vtail vbn whirl_opamp
xcore vdd 0 vtail trim0 trim1 trim2 trim3 rep outp outn vdd whirl_core
xconv vdd 0 outp outn vbn clk whirl_conv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vip)
foreach celsius -40 -10 27 60 90 125
  option temp = $celsius
  tran 1n 6u
  wrdata temp_{$celsius}.txt v(clk) v(vdd) i(vip)
end
.endc
.end
