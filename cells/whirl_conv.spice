* whirl_conv: ring swing to a CMOS clock
.subckt whirl_conv vdd vss inp inn vbn clk

* followers on the ring, so the coupling network does not load the tapped stage
xfollow_p vdd inp follow_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.33 as=0.66 pd=2.33 ps=4.66 $ bootstrapped, about 2 fF on the ring node
xfollow_n vdd inn follow_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.33 as=0.66 pd=2.33 ps=4.66 $ matched to xfollow_p
xfollow_sink_p follow_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.66 as=0.33 pd=4.66 ps=2.33 $ mirror unit, 5 uA
xfollow_sink_n follow_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.66 as=0.33 pd=4.66 ps=2.33 $ mirror unit, 5 uA

* AC coupling
* The ring's two outputs differ in their mean by several mV under mismatch, and the
* followers add their own VGS mismatch. The coupling removes both, so the comparator
* sees each side about its own mean. The time constant is about 50 ns, so it settles
* within the first microsecond. The phase lead it adds does not move the duty, since
* the differential signal keeps its half-wave symmetry through the high-pass.
xcouple_p gate_p follow_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 290 fF, bottom plate on the follower
xcouple_n gate_n follow_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ matched to xcouple_p

* Return resistors, about 147 kOhm each with no DC current, as ten straight strips of
* 14.11 um. The heads of each strip add about 960 ohm, so the bodies total 141.1 um
* instead of 150 um and the series keeps the resistance of one 150 um strip.
* Magic writes each drawn strip as res_high_po_0p35, which the simulation models define as
* this generic res_high_po at w = 0.35 um.
xreturn_p1 gate_p return_p1 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_p2 return_p1 return_p2 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_p3 return_p2 return_p3 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_p4 return_p3 return_p4 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_p5 return_p4 return_p5 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_p6 return_p5 return_p6 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_p7 return_p6 return_p7 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_p8 return_p7 return_p8 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_p9 return_p8 return_p9 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_p10 return_p9 gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_n1 gate_n return_n1 vss sky130_fd_pr__res_high_po w=0.35 l=14.11 $ matched to xreturn_p
xreturn_n2 return_n1 return_n2 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_n3 return_n2 return_n3 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_n4 return_n3 return_n4 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_n5 return_n4 return_n5 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_n6 return_n5 return_n6 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_n7 return_n6 return_n7 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_n8 return_n7 return_n8 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_n9 return_n8 return_n9 vss sky130_fd_pr__res_high_po w=0.35 l=14.11
xreturn_n10 return_n9 gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=14.11

* gate bias, one pair VGS above 0.33 V so the tail keeps its VDS at 1.62 V
* The top resistor is 14 strips of 13.37 um (about 195 kOhm, 4.1 uA at tt) and the foot
* six strips of 12.51 um (about 79 kOhm), each trimmed for its heads as above.
xbias_top1 vdd bias_top1 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top2 bias_top1 bias_top2 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top3 bias_top2 bias_top3 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top4 bias_top3 bias_top4 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top5 bias_top4 bias_top5 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top6 bias_top5 bias_top6 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top7 bias_top6 bias_top7 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top8 bias_top7 bias_top8 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top9 bias_top8 bias_top9 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top10 bias_top9 bias_top10 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top11 bias_top10 bias_top11 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top12 bias_top11 bias_top12 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top13 bias_top12 bias_top13 vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_top14 bias_top13 gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=13.37
xbias_diode_a gate_bias gate_bias bias_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33 $ density of the pair, four fingers of 4 um
xbias_diode_b gate_bias gate_bias bias_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33
xbias_diode_c gate_bias gate_bias bias_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33
xbias_diode_d gate_bias gate_bias bias_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33
xbias_foot1 bias_foot foot1 vss sky130_fd_pr__res_high_po w=0.35 l=12.51
xbias_foot2 foot1 foot2 vss sky130_fd_pr__res_high_po w=0.35 l=12.51
xbias_foot3 foot2 foot3 vss sky130_fd_pr__res_high_po w=0.35 l=12.51
xbias_foot4 foot3 foot4 vss sky130_fd_pr__res_high_po w=0.35 l=12.51
xbias_foot5 foot4 foot5 vss sky130_fd_pr__res_high_po w=0.35 l=12.51
xbias_foot6 foot5 vss vss sky130_fd_pr__res_high_po w=0.35 l=12.51

* comparator tail, two bias units for 10 uA
xtail_a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.66 as=0.33 pd=4.66 ps=2.33 $ mirror unit
xtail_b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.66 as=0.33 pd=4.66 ps=2.33 $ mirror unit

* comparator pair, off the ring so it can be large
* Each side is four fingers of 4 um, written one by one as drawn, in the order AABBBBAA.
xpair_p_a diode_a gate_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33 $ weak inversion for gm, 8 um2 for offset
xpair_p_b diode_a gate_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33
xpair_p_c diode_a gate_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33
xpair_p_d diode_a gate_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33
xpair_n_a diode_b gate_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33 $ matched to xpair_p
xpair_n_b diode_b gate_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33
xpair_n_c diode_b gate_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33
xpair_n_d diode_b gate_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.66 as=0.66 pd=4.33 ps=4.33

* PMOS diodes and mirrors, strong inversion so their VT mismatch moves little current
xdiode_a diode_a diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.99 as=0.495 pd=6.66 ps=3.33 $ W/L 2, gm/ID near 7
xdiode_b diode_b diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.99 as=0.495 pd=6.66 ps=3.33 $ matched to xdiode_a
xsource out diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.99 as=0.495 pd=6.66 ps=3.33 $ matched to xdiode_b
xturn turn diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.99 as=0.495 pd=6.66 ps=3.33 $ matched to xdiode_a

* turn-around mirror, small so its pole adds little delay to the falling edge
xsink_diode turn turn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.495 as=0.2475 pd=3.66 ps=1.83 $ W/L 1, gm/ID near 9
xsink out turn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.495 as=0.2475 pd=3.66 ps=1.83 $ matched to xsink_diode

* squaring inverter, long channel to limit its crossover current at the slow edge
xsquare_p sq out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.32 as=1.32 pd=8.66 ps=8.66 $ threshold above vdd/2, centres the duty
xsquare_n sq out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.165 as=0.165 pd=1.66 ps=1.66 $ weak, raises the threshold

* second inverter
xsharp_p sharp sq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.33 as=0.33 pd=2.66 ps=2.66 $ small load on sq
xsharp_n sharp sq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.165 as=0.165 pd=1.66 ps=1.66 $ half the pfet

* output buffer for one clkbuf_4 input and 20 fF
xbuffer_p clk sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.99 as=0.99 pd=6.66 ps=6.66 $ drives the clkbuf_4 and 20 fF
xbuffer_n clk sharp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.495 as=0.495 pd=3.66 ps=3.66 $ half the pfet
.ends whirl_conv
