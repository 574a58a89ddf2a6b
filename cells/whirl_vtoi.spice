* whirl_vtoi: control voltage to the tuning current of whirl_vco, with its clamp

* control string, two copies of the load's strings in series
.subckt whirl_vtoi_control_string top vss trim0 trim1 trim2 trim3
* Both copies keep every strip of whirl_vco_load at 0.35 um instead of 1.41 um. The
* strips are interleaved so that every switch sits at the foot, where its gate sees the
* full trim level. The switches are NMOS scaled from the load's PMOS for equal share at tt.
xseg3_a vss tap3_a vss sky130_fd_pr__res_high_po w=0.35 l=40.48
xseg3_b tap3_a tap3_b vss sky130_fd_pr__res_high_po w=0.35 l=40.48
xseg2_a tap3_b tap2_a vss sky130_fd_pr__res_high_po w=0.35 l=22.10
xseg2_b tap2_a tap2_b vss sky130_fd_pr__res_high_po w=0.35 l=22.10
xseg1_a tap2_b tap1_a vss sky130_fd_pr__res_high_po w=0.35 l=12.80
xseg1_b tap1_a tap1_b vss sky130_fd_pr__res_high_po w=0.35 l=12.80
xseg0_a tap1_b tap0_a vss sky130_fd_pr__res_high_po w=0.35 l=7.89
xseg0_b tap0_a tap0_b vss sky130_fd_pr__res_high_po w=0.35 l=7.89
xfixed_a tap0_b fixed_a vss sky130_fd_pr__res_high_po w=0.35 l=32.18
xfixed_b fixed_a fixed_b vss sky130_fd_pr__res_high_po w=0.35 l=32.18
xfixed_c fixed_b fixed_c vss sky130_fd_pr__res_high_po w=0.35 l=32.18
xfixed_d fixed_c top vss sky130_fd_pr__res_high_po w=0.35 l=32.18

xswitch3_a tap3_a trim3 vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ on-resistance 4.28 times the load's 24/0.15 pfet at tt, code 15
xswitch3_b tap3_b trim3 tap3_a vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48
xswitch2_a tap2_a trim2 tap3_b vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ as xswitch3_a, for the 6/0.15 pfet
xswitch2_b tap2_b trim2 tap2_a vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46
xswitch1_a tap1_a trim1 tap2_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.285 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xswitch3_a, for the 4/0.15 pfet
xswitch1_b tap1_b trim1 tap1_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.285 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch0_a tap0_a trim0 tap1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xswitch3_a, for the 3/0.15 pfet
xswitch0_b tap0_b trim0 tap0_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends whirl_vtoi_control_string

* reference string, four copies of the load's strings from vdd to vref
.subckt whirl_vtoi_reference_string vdd foot trim_n0 trim_n1 trim_n2 trim_n3 vss
* The same strips as the control string, with PMOS switches at vdd as in the load,
* scaled by the strip ratio 4.28. The current is 0.1 V over one control copy.
xseg3_a vdd tap3_a vss sky130_fd_pr__res_high_po w=0.35 l=40.48
xseg3_b tap3_a tap3_b vss sky130_fd_pr__res_high_po w=0.35 l=40.48
xseg3_c tap3_b tap3_c vss sky130_fd_pr__res_high_po w=0.35 l=40.48
xseg3_d tap3_c tap3_d vss sky130_fd_pr__res_high_po w=0.35 l=40.48
xseg2_a tap3_d tap2_a vss sky130_fd_pr__res_high_po w=0.35 l=22.10
xseg2_b tap2_a tap2_b vss sky130_fd_pr__res_high_po w=0.35 l=22.10
xseg2_c tap2_b tap2_c vss sky130_fd_pr__res_high_po w=0.35 l=22.10
xseg2_d tap2_c tap2_d vss sky130_fd_pr__res_high_po w=0.35 l=22.10
xseg1_a tap2_d tap1_a vss sky130_fd_pr__res_high_po w=0.35 l=12.80
xseg1_b tap1_a tap1_b vss sky130_fd_pr__res_high_po w=0.35 l=12.80
xseg1_c tap1_b tap1_c vss sky130_fd_pr__res_high_po w=0.35 l=12.80
xseg1_d tap1_c tap1_d vss sky130_fd_pr__res_high_po w=0.35 l=12.80
xseg0_a tap1_d tap0_a vss sky130_fd_pr__res_high_po w=0.35 l=7.89
xseg0_b tap0_a tap0_b vss sky130_fd_pr__res_high_po w=0.35 l=7.89
xseg0_c tap0_b tap0_c vss sky130_fd_pr__res_high_po w=0.35 l=7.89
xseg0_d tap0_c tap0_d vss sky130_fd_pr__res_high_po w=0.35 l=7.89
xfixed_a tap0_d fixed_a vss sky130_fd_pr__res_high_po w=0.35 l=32.18
xfixed_b fixed_a fixed_b vss sky130_fd_pr__res_high_po w=0.35 l=32.18
xfixed_c fixed_b fixed_c vss sky130_fd_pr__res_high_po w=0.35 l=32.18
xfixed_d fixed_c fixed_d vss sky130_fd_pr__res_high_po w=0.35 l=32.18
xfixed_e fixed_d fixed_e vss sky130_fd_pr__res_high_po w=0.35 l=32.18
xfixed_f fixed_e fixed_f vss sky130_fd_pr__res_high_po w=0.35 l=32.18
xfixed_g fixed_f fixed_g vss sky130_fd_pr__res_high_po w=0.35 l=32.18
xfixed_h fixed_g foot vss sky130_fd_pr__res_high_po w=0.35 l=32.18

xswitch3_a tap3_a trim_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ the load's 24/0.15 over 4.28
xswitch3_b tap3_b trim_n3 tap3_a vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.62 as=1.62 pd=11.78 ps=11.78
xswitch3_c tap3_c trim_n3 tap3_b vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.62 as=1.62 pd=11.78 ps=11.78
xswitch3_d tap3_d trim_n3 tap3_c vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.62 as=1.62 pd=11.78 ps=11.78
xswitch2_a tap2_a trim_n2 tap3_d vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ the load's 6/0.15 over 4.28
xswitch2_b tap2_b trim_n2 tap2_a vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xswitch2_c tap2_c trim_n2 tap2_b vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xswitch2_d tap2_d trim_n2 tap2_c vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xswitch1_a tap1_a trim_n1 tap2_d vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 ad=0.27 as=0.27 pd=2.46 ps=2.46 $ the load's 4/0.15 over 4.28
xswitch1_b tap1_b trim_n1 tap1_a vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 ad=0.27 as=0.27 pd=2.46 ps=2.46
xswitch1_c tap1_c trim_n1 tap1_b vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 ad=0.27 as=0.27 pd=2.46 ps=2.46
xswitch1_d tap1_d trim_n1 tap1_c vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 ad=0.27 as=0.27 pd=2.46 ps=2.46
xswitch0_a tap0_a trim_n0 tap1_d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.20 as=0.20 pd=1.98 ps=1.98 $ the load's 3/0.15 over 4.28
xswitch0_b tap0_b trim_n0 tap0_a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.20 as=0.20 pd=1.98 ps=1.98
xswitch0_c tap0_c trim_n0 tap0_b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.20 as=0.20 pd=1.98 ps=1.98
xswitch0_d tap0_d trim_n0 tap0_c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.20 as=0.20 pd=1.98 ps=1.98
.ends whirl_vtoi_reference_string

.subckt whirl_vtoi vdd vss vctrl vref trim0 trim1 trim2 trim3 vbn iout

* strings
xcontrol control_top vss trim0 trim1 trim2 trim3 whirl_vtoi_control_string
xreference vdd reference_foot trim_n0 trim_n1 trim_n2 trim_n3 vss whirl_vtoi_reference_string

* control amplifier, holds control_top at vctrl
* The low-VT pair keeps its tail in saturation with vctrl at 0.85 V at ss, -40 C, 1.62 V.
xamp_bias amp_bias vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.68 uA at tt
xamp_bias_diode amp_bias amp_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xamp_tail amp_source amp_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ W/L 8, saturated at 80 mV at ss, -40 C
xamp_input amp_mirror vctrl amp_source vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ weak inversion, low VSG
xamp_feedback first_stage control_top amp_source vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matched to xamp_input
xamp_mirror_diode amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp_mirror_out first_stage amp_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xamp_mirror_diode
xamp_compensation first_stage vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, dominant pole

* drive, one quarter of the string current
xdrive mirror_gate first_stage drive_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low VT keeps first_stage low, where the pair still has VDS at vctrl 0.2 V
xdrive_degeneration drive_source limit vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 60 kOhm, evens the loop gain over the range

* clamp, eight reference units and a fifth of one, against eight in xreference_diode
* The limiter sits in triode below the clamp and saturates at about 1.02 times the
* reference current, where the output reaches 101 to 106 % of its value at vctrl 0.8 V
* over the corners. A higher clamp let whirl_vco pass 13.6 MHz at ff with vctrl at vdd.
* Its VDS follows first_stage once the clamp holds, so its units are long for low DIBL.
xlimit1 limit reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference unit
xlimit2 limit reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit3 limit reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit4 limit reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit5 limit reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit6 limit reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit7 limit reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit8 limit reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit9 limit reference_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ about a fifth of a unit

* string mirror, four units into the string against one in the diode
xmirror_diode mirror_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ordinary VT, a third of the low-VT device's output conductance
xfeed1 control_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmirror_diode
xfeed2 control_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed3 control_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed4 control_top mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy difference mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmirror_diode

* offset, one reference unit against eight, for V0 = 0.1 V
xoffset difference reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference unit

* output, eleven units against three in the diode, which sets the tuning's strength
* The cascode holds the output units near the diode's VDS, so the ratio stays with iout
* from 1.1 V to vdd.
xoutput_diode1 difference difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
xoutput_diode2 difference difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput_diode3 difference difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput1 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
xoutput2 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput3 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput4 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput5 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput6 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput7 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput8 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput9 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput10 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput11 output_foot difference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput_cascode iout cascode_gate output_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so its foot sits near the diode's VGS

* trim inverters for the reference switches
xinvert0_p trim_n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert0_n trim_n0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert1_p trim_n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert1_n trim_n1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert2_p trim_n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert2_n trim_n2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert3_p trim_n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert3_n trim_n3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference amplifier, holds reference_foot at vref
* NMOS pair, since its inputs sit 0.4 V below vdd. Both sides are mirrored to the
* output, so cascode_gate may sit anywhere between the rails: it is about two VGS above
* ground, and a single stage would leave the pair or its load out of saturation at ss
* and at ff.
xref_tail ref_source vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.68 uA at tt
xref_input ref_left vref ref_source vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for low gm
xref_feedback ref_right reference_foot ref_source vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xref_input
xref_left_diode ref_left ref_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low VT leaves the pair its VDS at 1.62 V
xref_right_diode ref_right ref_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xref_left_diode
xref_left_out ref_turn ref_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xref_left_diode
xref_right_out cascode_gate ref_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xref_right_diode
xref_turn_diode ref_turn ref_turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_turn_out cascode_gate ref_turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xref_turn_diode
xref_compensation cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, dominant pole

* reference start-up
* cascode_gate starts at ground, and the amplifier alone slews it up at its tail current,
* which took 6.6 us at ss. While the reference units carry nothing, start_gate sits at vdd
* and xstart_drive lifts cascode_gate to about a threshold below it. The sense then
* carries about five times the pull-up's current and holds start_gate near ground.
xstart_pull start_gate amp_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixteenth of xamp_bias_diode, about 40 nA
xstart_sense start_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two reference units, about 0.22 uA settled
xstart_drive vdd start_gate cascode_gate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference current into eight units
xreference_cascode reference_foot cascode_gate reference_gate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreference_diode1 reference_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference unit
xreference_diode2 reference_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_diode3 reference_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_diode4 reference_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_diode5 reference_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_diode6 reference_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_diode7 reference_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_diode8 reference_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, the strings' longest runs first
cwire_control control_top vss 10f
cwire_reference reference_foot vss 10f
cwire_first first_stage vss 3f
cwire_mirror mirror_gate vss 5f
cwire_difference difference vss 5f
cwire_reference_gate reference_gate vss 5f
cwire_cascode cascode_gate vss 3f
cwire_output output_foot vss 3f
cwire_start start_gate vss 2f
.ends whirl_vtoi
