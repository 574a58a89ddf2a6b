* whirl_conv: ring swing to a CMOS clock
.subckt whirl_conv vdd vss inp inn vbn clk

* followers on the ring, so the coupling network does not load the tapped stage
xfollow_p vdd inp follow_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bootstrapped, about 2 fF on the ring node
xfollow_n vdd inn follow_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xfollow_p
xfollow_sink_p follow_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, 5 uA
xfollow_sink_n follow_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, 5 uA

* AC coupling
* The ring's two outputs differ in their mean by several mV under mismatch, and the
* followers add their own VGS mismatch. The coupling removes both, so the comparator
* sees each side about its own mean. The time constant is about 50 ns, so it settles
* within the first microsecond. The phase lead it adds does not move the duty, since
* the differential signal keeps its half-wave symmetry through the high-pass.
xcouple_p gate_p follow_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 290 fF, bottom plate on the follower
xcouple_n gate_n follow_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ matched to xcouple_p
xreturn_p gate_p gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 150 kOhm, no DC current
xreturn_n gate_n gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to xreturn_p

* gate bias, one pair VGS above 0.33 V so the tail keeps its VDS at 1.62 V
xbias_top vdd gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm, 4.1 uA at tt
xbias_diode gate_bias gate_bias bias_foot vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ density of the pair
xbias_foot bias_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ about 80 kOhm, sets the tail VDS

* comparator tail, two bias units for 10 uA
xtail_a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xtail_b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit

* comparator pair, off the ring so it can be large
xpair_p diode_a gate_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion for gm, 8 um2 for offset
xpair_n diode_b gate_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xpair_p

* PMOS diodes and mirrors, strong inversion so their VT mismatch moves little current
xdiode_a diode_a diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L 2, gm/ID near 7
xdiode_b diode_b diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xdiode_a
xsource out diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xdiode_b
xturn turn diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xdiode_a

* turn-around mirror, small so its pole adds little delay to the falling edge
xsink_diode turn turn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W/L 1, gm/ID near 9
xsink out turn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xsink_diode

* squaring inverter, long channel to limit its crossover current at the slow edge
xsquare_p sq out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ threshold above vdd/2, centres the duty
xsquare_n sq out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=2.08 ps=2.08 $ weak, raises the threshold

* second inverter
xsharp_p sharp sq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on sq
xsharp_n sharp sq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.08 ps=2.08 $ half the pfet

* output buffer for one clkbuf_4 input and 20 fF
xbuffer_p clk sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the clkbuf_4 and 20 fF
xbuffer_n clk sharp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.58 ps=4.58 $ half the pfet

* estimated wire loads
cwire_gate_p gate_p vss 2f
cwire_gate_n gate_n vss 2f
cwire_out out vss 2f
cwire_clk clk vss 10f
.ends whirl_conv
