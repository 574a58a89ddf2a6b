* whirl_servo: tuning servo of whirl_vco

.subckt whirl_servo vdd vss sense vref vtune vbn

* sense load
* The tenth tuning device alone leaves sense at its own output resistance, 0.3 to 5 MOhm,
* so the loop would gain 8 to 25 through it, with the sense pole at a few MHz. The strips
* tie sense to vref, hold that gain at about 1 to 5 and put the sense pole near 50 MHz.
* They carry no current once sense sits at vref. An offset of the amplifier now moves
* the tenth device's current by offset/300 kOhm, 0.7 % a millivolt at 0.45 uA.
xsense_load1 sense sense_load1 vss sky130_fd_pr__res_high_po w=0.35 l=51.72 $ 50 kOhm a strip, 300 kOhm in all
xsense_load2 sense_load1 sense_load2 vss sky130_fd_pr__res_high_po w=0.35 l=51.72 $ second strip
xsense_load3 sense_load2 sense_load3 vss sky130_fd_pr__res_high_po w=0.35 l=51.72 $ third strip
xsense_load4 sense_load3 sense_load4 vss sky130_fd_pr__res_high_po w=0.35 l=51.72 $ fourth strip
xsense_load5 sense_load4 sense_load5 vss sky130_fd_pr__res_high_po w=0.35 l=51.72 $ fifth strip
xsense_load6 sense_load5 vref vss sky130_fd_pr__res_high_po w=0.35 l=51.72 $ sixth strip

* first stage
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a tenth of the mirror unit, 0.5 uA
xplus first_stage sense tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, low VGS leaves the tail its VDS
xminus mirror vref tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xplus
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for a fast mirror pole, wide for offset
xmirror_out first_stage mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmirror_diode

* second stage, four mirror units at 1 uA for no systematic offset
xdrive1 vtune first_stage vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xdrive2 vtune first_stage vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xdrive3 vtune first_stage vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xdrive4 vtune first_stage vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xsink vtune vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a fifth of the mirror unit, 1 uA

* compensation
xmiller first_stage miller sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 0.4 pF, crossover 3 to 5 MHz at the low end
xnulling miller vtune vss sky130_fd_pr__res_high_po w=0.35 l=62.49 $ 60 kOhm, above 1/gm of the drive, zero in the left half-plane

* estimated wire loads
cwire_first first_stage vss 4f
cwire_mirror mirror vss 3f
cwire_tail tail vss 2f
cwire_miller miller vss 2f
.ends whirl_servo
