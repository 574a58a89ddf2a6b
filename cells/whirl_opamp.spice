* whirl_opamp: two-stage Miller op-amp for the replica loop

.subckt whirl_opamp vdd vss inp inn out vbn

* first stage
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.33 as=0.33 pd=2.33 ps=2.33 $ mirror unit, 5 uA
xinput_plus first_stage inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.33 as=0.33 pd=2.66 ps=2.66 $ moderate inversion, VGS lifts the pair VDS
xinput_minus mirror inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.33 as=0.33 pd=2.66 ps=2.66 $ matched to xinput_plus, ABBA
* The mirror stays at L = 0.2 um and runs in weak inversion. A longer pfet raises
* |VT| and leaves the input pair with no VDS at 1.62 V, because the inputs sit only
* 0.4 V below vdd.
* Every pfet is four fingers of 4 um in one row, the mirror in AABBBBAA order between
* two groups of drive fingers. In the kit's models the 4 um fingers give less gain than
* one 16 um finger. The loop's DC gain reads 62.5 dB at tt and code 8 in the loop bench of
* signoff/whirl.toml, where a one-off run with single 16 um devices read 67.0 dB.
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=4 ad=2.64 as=2.64 pd=17.32 ps=17.32 $ short for low |VT|, wide for low VSG
xmirror_out first_stage mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=4 ad=2.64 as=2.64 pd=17.32 ps=17.32 $ matched to xmirror_diode

* second stage, four mirror units at 10 uA for no systematic offset
xdrive1 out first_stage vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=4 ad=2.64 as=2.64 pd=17.32 ps=17.32 $ mirror unit
xdrive2 out first_stage vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=4 ad=2.64 as=2.64 pd=17.32 ps=17.32 $ mirror unit
xdrive3 out first_stage vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=4 ad=2.64 as=2.64 pd=17.32 ps=17.32 $ mirror unit
xdrive4 out first_stage vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=4 ad=2.64 as=2.64 pd=17.32 ps=17.32 $ mirror unit
xsink1 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.33 as=0.33 pd=2.33 ps=2.33 $ mirror unit, 5 uA
xsink2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.33 as=0.33 pd=2.33 ps=2.33 $ mirror unit, 5 uA

* compensation
* The replica adds a gain of 4 to 6 inside the loop, so the capacitor is sized for
* the whole loop gain and not for a unity-gain buffer.
xmiller first_stage miller sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xnulling miller out vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kOhm, zero above the loop UGF

.ends whirl_opamp
