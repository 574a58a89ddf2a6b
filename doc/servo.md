# Tuning servo

## Design

`whirl_servo` holds the node `sense` at `vref` by driving `vtune`, the common gate line of the tuning devices of whirl_vco. A tenth tuning device, one unit, sits in the core beside the loads with its drain on `sense`, and whirl_vtoi sinks the control current out of `sense`. Each load's tuning device is three units with its drain at a ring node. At a drain voltage of `vref` every unit then carries the control current, whatever the corner, and the added conductance per load is 3 I_ctrl over 0.4 V.

The unit is a stack of three single-finger pfet_01v8 devices, W = 0.42 um, L = 0.15 um each. A single device carried the control current near its threshold and saturated within the ring's swing, so it added more than a conductance, and more when hot (note "Highest frequency of whirl_vco at the fast corner"). The stack needs more VSG for the same current. The smallest width keeps a load's tuning device at 0.8 to 2.1 fF of drain capacitance at `vref`. Each load's device is three stacks, not one of three fingers, because the kit's corner shift of the threshold depends on the instance's whole width (note "Tuning device drawn as three fingers").

The amplifier has two stages. An nfet pair (W = 2 um, L = 1 um) in weak inversion on a 0.5 uA tail drives a pfet mirror, and the drain of the `sense` device drives four mirror units at 1 uA that pull `vtune` up against a 1 uA nfet sink. Both currents are fractions of the `vbn` mirror unit. The output reaches within 40 mV of vdd, and down to the 0.27 V that whirl_vco needs at ss with code 15 and vctrl 0.8 V. A 0.4 pF MIM capacitor with a 60 kOhm resistor compensates the loop.

Six res_high_po strips, 300 kOhm in all, tie `sense` to `vref`. Without them the loop would gain the tenth device's own gain of 8 to 25 between `vtune` and `sense`, and the sense pole would sit at its output resistance of 0.3 to 5 MOhm over a few fF. With them the loop gain through the device is about 1 to 5 and the sense pole lies near 50 MHz. They carry no current once `sense` sits at `vref`, but an amplifier offset now moves the tenth device's current by 0.7 % a millivolt at 0.45 uA.

| port | direction | use |
|---|---|---|
| vdd | supply | |
| vss | ground | |
| sense | input | drain of the tenth tuning device, sunk by whirl_vtoi |
| vref | input | reference 0.4 V below vdd |
| vtune | output | gates of the 28 tuning units, 84 devices |
| vbn | input | bias from `whirl_bias` |

## Results

All figures come from the schematic with the benches of the servo's sizing configuration, `signoff sim sizing/servo.toml loop ratio step --corner tt,ss,ff,sf,fs -j 3`, which CI does not run. The fixture holds the tenth unit, the nine load devices with their drains at a copy of `vref`, an nfet mirror sink fed by an ideal current, `whirl_bias`, and 20 fF of wiring on `vtune` and 5 fF on `sense`. Its low end and top of the control current are 0.49 and 3.74 uA at tt, sf and fs, 0.33 and 2.49 uA at ss and 0.65 and 4.99 uA at ff, a little above what whirl_vtoi gives, and 0.2 and 6 uA span every corner and code with margin.

| corner | vtune, low end (V) | vtune, top (V) | vtune at 6 uA (V) | phase margin, low end (deg) | phase margin, top (deg) | crossover (MHz) | loop gain at 1 kHz (dB) | worst ratio error (%) | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.962 | 0.639 | 0.476 | 78.7 | 72.6 | 1.8 to 5.9 | 64.2 to 74.7 | -0.021 | 1.56 |
| ss | 0.609 | 0.362 | 0.119 | 79.4 | 64.1 | 1.6 to 5.4 | 44.9 to 72.0 | -0.330 | 1.08 |
| ff | 1.393 | 0.971 | 0.884 | 81.9 | 84.7 | 1.9 to 4.8 | 63.8 to 72.4 | 0.100 | 2.41 |
| sf | 0.805 | 0.484 | 0.315 | 79.0 | 72.9 | 1.8 to 5.9 | 61.9 to 72.6 | -0.110 | 1.59 |
| fs | 1.114 | 0.779 | 0.611 | 78.7 | 74.0 | 1.7 to 5.2 | 64.2 to 73.9 | -0.015 | 1.53 |

At 0.2 and 6 uA the phase margin stays between 79.0 degrees (ss, 6 uA) and 86.3 degrees. At 6 uA, which no corner of whirl_vco reaches since its clamp was lowered, ss leaves `vtune` 0.12 V above ground, under the configuration's row of 0.15 V. In whirl_vco itself, at ss with code 15 and vctrl 0.8 V, the row servo_headroom of `signoff/vco.toml` gives 0.27 V. The top unit of each stack has a saturation voltage of 0.08 to 0.14 V at the low end and 0.19 to 0.34 V at the top.

A step of the control current by a twelfth of the tt span settles in a load device's current within 1 % in 186 to 225 ns and in `vtune` in 192 to 231 ns over the five corners, the worst of steps up and down at both ends of the range.

Over 30 fixed-seed mismatch samples at tt and the low end, one load device's current against three times the control current has a sigma of 16.9 %, against 44.7 % with single devices. The common part, the mean of the nine loads, has a sigma of 14.6 %. It comes from the tenth unit and from the amplifier's offset (sigma 6.6 mV, 4.3 % on the tenth unit's current). The nine loads spread about their mean by 3.3 to 13.2 %.
