# Slow start of the V-to-I converter

## What failed

In the whole whirl_vco at ss the trim search stopped with "no steady oscillation". The
control current was still rising at the end of the 6 us osc bench. On whirl_vtoi alone,
after the 0.5 us supply ramp, the output took 3.2 us to settle within 1 % at tt and
6.6 us at ss.

## Cause

The reference amplifier's output, cascode_gate, starts at ground and must rise to about
two VGS (1.06 V at ff, 1.35 V at ss). The amplifier slews it at its tail current, 0.68 uA
at tt, into its 1 pF compensation. The control current is zero until the reference
units conduct, since the limiter takes its gate from them.

A first attempt gave both amplifiers 2.5 uA tails (L = 2 um in place of 8 um) and 0.5 pF.
The phase margins then fell to 3 to 52 degrees in the control loop and 1.3 to 13 degrees
in the reference loop, against 50 (`signoff sim sizing/vtoi.toml vtoi_loop vtoi_step
--corner tt,ss,ff,sf,fs`, schematic). That change was taken back.

## Fix

A start-up of three devices. While the reference units carry nothing, a pull-up of about
40 nA holds start_gate at vdd, and an nfet from vdd lifts cascode_gate to about a
threshold below it. Once the reference units conduct, a sense device of two units pulls
start_gate to ground, about five times harder than the pull-up, and the nfet is off in
the settled state.

| corner | settling before (us) | after (us) |
|---|---|---|
| tt | 3.17 | 1.42 |
| ss | 6.64 | 3.96 |
| ff | 1.92 | 1.01 |
| sf | 3.22 | 1.42 |
| fs | 3.07 | 1.66 |

The settling times are from a one-off transient of whirl_bias and whirl_vtoi from the
supply ramp, on the schematic, whose deck is not kept. At ss, 2.3 us of the 3.96 us pass
before whirl_bias itself has started at -40 C and 1.62 V. The phase margins and the step
response did not move (reference loop 58 to 68 degrees, control loop 74 to 116 degrees).
