# Bias and replica-loop op-amp

## Bias

`whirl_bias` is a beta multiplier. The reference branch is one nfet_01v8 of W = 2 um, L = 2 um, diode connected, and its gate is `vbn`. Two pfet units mirror the current of the degenerated branch into it, so the reference carries 5 uA and the degenerated branch 2.5 uA. The degenerated branch has two of the same nfet units on a 36 kOhm res_high_po (0.69 x 74.7 um), which gives a current density ratio of 4 between the reference and each degenerated unit. The pfets are W = 16 um, L = 4 um. Their area keeps the mismatch of the current near 5 % (1 sigma), and their W/L of 4 keeps `gate_p` at 0.38 V or more at ss, 1.62 V and -40 C.

The start-up uses a node `kick`. In the zero state `vbn` is at ground, so a long pfet (W = 0.55 um, L = 20 um) with its gate on `vbn` pulls `kick` high and an nfet on `kick` pulls `gate_p` low. The pfets then inject current into the reference. Once `vbn` rises, a mirror unit on `vbn` pulls `kick` to within a few mV of ground and the kick device turns off. The pull-up still sees `vdd - vbn` on its gate, so it draws 15 nA at tt and 0.16 uA at ff, 1.98 V and 125 C.

Other blocks mirror `vbn` with their own W = 2 um, L = 2 um instances, each carrying the reference current at its own VDS.

| port | direction | use |
|---|---|---|
| vdd | supply | |
| vss | ground | |
| vbn | output | gate of the 5 uA reference, for W = 2 um, L = 2 um mirror units |

## Op-amp

`whirl_opamp` is a two-stage Miller op-amp. The first stage is an nfet pair (W = 2 um, L = 2 um) on one 5 uA mirror unit, loaded by a pfet mirror of W = 16 um, L = 0.2 um with its diode on the `inn` side. The output of the first stage is the drain of the `inp` device, so the amplifier is non-inverting from `inp` to `out`. The second stage is four of the same pfets at 10 uA, sized as a multiple of the mirror so that there is no systematic offset, with two 5 uA nfet mirror units as its load.

The inputs sit only 0.4 V below vdd, so the pair's VDS is 0.4 V + VGS(pair) - VSG(mirror). We keep the mirror short and in weak inversion to hold its VSG low, and run the pair in moderate inversion to raise its VGS. The worst VDS is 0.21 V, at sf, 1.62 V and -40 C.

The Miller capacitor is a cap_mim_m3_1 of 22 x 22 um (about 1 pF) with a 10 kOhm res_high_po in series. The replica contributes a gain of 4 to 6 inside the loop, so the capacitor is sized for the whole loop gain. The resistor places the zero above the loop's unity-gain frequency.

| port | direction | use |
|---|---|---|
| vdd | supply | |
| vss | ground | |
| inp | input | non-inverting input, from the replica node `rep` |
| inn | input | inverting input, from `vref` |
| out | output | `vtail`, the gates of the five tail devices |
| vbn | input | bias from `whirl_bias` |

## Results

All figures below come from the schematic. The combined kit library was used, with res and cap high at ss and low at ff.

### Bias

| corner | vdd (V) | temp (C) | vbn (V) | reference (uA) | bias supply current (uA) |
|---|---|---|---|---|---|
| tt | 1.8 | 27 | 0.764 | 5.00 | 7.52 |
| ss | 1.62 | -40 | 0.777 | 3.40 | 5.10 |
| ff | 1.98 | 125 | 0.774 | 7.88 | 11.97 |
| sf | 1.8 | 27 | 0.733 | 4.99 | 7.49 |
| fs | 1.8 | 27 | 0.795 | 5.02 | 7.55 |

The current follows the mobility and the resistor, so it spans 3.4 to 7.9 uA over the corners. Thirty fixed-seed mismatch samples at tt gave a reference current of 4.97 uA with a sigma of 0.26 uA.

### Start-up

`benches/startup.sp` ramps the cell's own supply from 0 V over `ramp_us` with seven mirror units as its load. It prints the supply current, averaged over the last 10 us of a 50 us settle, over the current of a second copy of the cell held at full supply by `.nodeset`. That copy gives the intended operating point without relying on the start-up. The bench stops with an error if that operating point shows the core off or `kick` high, or if the transient ends early.

| corner | ratio, 1 us ramp | ratio, 1 ms ramp |
|---|---|---|
| tt | 1.00011 | 1.00000 |
| ss | 0.99981 | 0.99966 |
| ff | 1.00001 | 1.00001 |
| sf | 0.99989 | 1.00000 |
| fs | 1.00009 | 1.00000 |

These values come from `signoff sim` with a configuration that lists only whirl_bias. The same deck was also run directly in ngspice at twelve crossings of process, passives, supply and temperature (among them ss at 1.98 V and -40 C, ff at 1.62 V and 125 C, ss fets with low passives at 1.62 V and -40 C, and ff fets with high passives at both supply ends and 125 C), and every ratio lay between 0.9994 and 1.0001. A copy of the cell without the kick device stayed off (ratio near 1e-4) at tt and at ss, so the bench catches a missing start-up. Each run takes 1 to 2 s.

### Replica loop

The loop was checked on a stand-in that is not part of the project. It has five replica half-cells, each a 20 kOhm res_high_po (W = 1 um) from vdd, an nfet_01v8 of W = 6 um, L = 0.15 um with its gate at vdd, and its own W = 8 um, L = 2 um tail on `vtail`. Only one of them drives `inp`. `vref` is fed from vdd - 0.4 V through 10 kOhm, and 10 fF on `rep` and 20 fF on `vtail` stand for wiring. The loop is broken by a series AC source between `rep` and `inp`, and the loop gain is -v(rep)/v(inp side).

| corner | R_L (kOhm) | phase margin (deg) | UGF (MHz) | DC loop gain | op-amp DC gain | pair VDS (V) |
|---|---|---|---|---|---|---|
| tt | 14.4 | 79.3 | 16.0 | 2186 | 648 | 0.462 |
| tt | 20 | 76.3 | 18.7 | 2584 | 651 | 0.463 |
| tt | 26.4 | 73.2 | 20.9 | 2940 | 652 | 0.464 |
| ss | 14.4 | 76.1 | 15.3 | 3523 | 852 | 0.278 |
| ss | 20 | 72.8 | 17.6 | 4134 | 858 | 0.279 |
| ss | 26.4 | 69.3 | 19.5 | 4683 | 862 | 0.279 |
| ff | 14.4 | 85.1 | 16.1 | 969 | 361 | 0.718 |
| ff | 20 | 83.1 | 19.1 | 1150 | 361 | 0.720 |
| ff | 26.4 | 80.7 | 21.6 | 1307 | 360 | 0.721 |
| sf | 14.4 | 79.0 | 16.0 | 2131 | 630 | 0.370 |
| sf | 20 | 76.0 | 18.6 | 2518 | 632 | 0.371 |
| sf | 26.4 | 72.9 | 20.9 | 2863 | 634 | 0.372 |
| fs | 14.4 | 79.6 | 15.9 | 2195 | 654 | 0.553 |
| fs | 20 | 76.7 | 18.6 | 2597 | 656 | 0.554 |
| fs | 26.4 | 73.5 | 20.9 | 2957 | 658 | 0.555 |

The gain margin is 12 to 17 dB in these cases. At fifteen crossings (among them sf at 1.62 V and -40 C, fs at 1.62 V and 125 C and at 1.98 V and -40 C, ff at 1.62 V and 125 C, and fets against the opposite passives) the phase margin stayed between 67 and 85 degrees, and the pair's VDS between 0.21 and 0.72 V. A 10 mV step on `vref` settles with at most 2 % overshoot at tt, and at ss with R_L of 26.4 kOhm.

The op-amp draws 14.9 uA at tt, 10.1 uA at ss and 23.6 uA at ff, because its sinks follow the bias.

### Mismatch

Thirty fixed-seed samples of the stand-in at tt gave an input offset of 0.2 mV mean and 5.5 mV sigma, which is 1.4 % of the 400 mV swing. Most of it comes from the short pfet mirror (W = 16 um, L = 0.2 um, about 3.3 mV of VT sigma each). The phase margin stayed between 68 and 84 degrees over the same samples, and it moves mainly with the bias current.

## Open points

The offset above is larger than the 0.1 % of frequency that the budget gives the op-amp, unless the ring's frequency moves much less than the swing. A larger mirror lowers the offset only slowly, because its VT sigma goes with the square root of the area while its capacitance lowers the phase margin. The ring's sensitivity to the swing will decide whether this needs another first stage.

The stand-in has no layout parasitics beyond the estimates above, and no switching ring on `vtail`. The project's `loop` bench breaks the loop at the same place, between `rep` and the op-amp's `inp`, but around the real whirl_core and converter. In `signoff run signoff/whirl.toml` (schematic) it gave a worst phase margin of 67.4 degrees (ss, code 0) and a pair VDS of 0.278 V at ss, close to the stand-in.
