# Burst of short periods after power-up

## What failed

After the 0.5 us supply ramp of the wake bench the compensated clock started far too fast.
On the extracted blocks at ff (1.98 V, 125 C) the shortest period from the first whole one
on was 0.26 of the settled 71.2 ns, and the clock took 0.68 us to settle within 1 %. The
shortest period read 0.70 of the settled one at tt, 0.75 at sf and 0.68 at fs. Only ss,
where the compensating devices carry least, started clean. A short period of the clock
breaks the setup time of logic timed for 10.44 MHz.

## Cause

Transient probes of the schematic IP at ff, one-off decks that are not kept, showed the
cause. Until the bias starts, near the end of the ramp, the op-amp has no sink current and its output vtail sits about 0.4 V below vdd.
The ring's tails then run far above their current, and rep lies near ground (0.34 V at 0.5
us). whirl_tempco's sink takes its gate from vtail, so it pulled the diode node down to
0.60 V and the gate line vcomp to 0.84 V, against 1.03 V and 1.125 V settled. With 1.14 V
of VSG in place of 0.86 V, each compensating device conducted several times its share.

The replica loop takes hold within about 50 ns of the ramp's end (rep 1.52 V at 0.57 us).
It then holds the swing, so the clock runs at the speed of the loads that the devices
leave. The first periods were 22 to 27 ns against 69 ns settled. The gate line recovered
with a time constant of about 0.15 us, set by the nine gates behind the divider (about 2.5
pF, estimated) and slowed by positive feedback. A low line raises the loads' conductance,
the loop raises vtail to hold the swing, and the sink then pulls the line lower still.
vcomp read 0.91, 1.02, 1.07 and 1.11 V at 0.57, 0.68, 0.78 and 0.90 us.

## Fix

A pfet of 2/1 um from vdd to vcomp, its gate on rep, holds the gate line at vdd while rep
lies more than a threshold below vdd, that is until the loop has taken hold. The clock then
starts with the devices off, a little slow, and settles from that side. Once settled, rep
sits at vref, 0.4 V below vdd, so the device has 0.4 V of VSG, far below its threshold (the
compensating devices of the same length sit just above theirs at 0.86 V at ff), and leaves
the settled line alone. With every block extracted the frequency at code 8 moved by at
most 0.03 % at any corner (10.364 to 10.361 MHz at tt, `signoff run signoff/whirl.toml`).

On the extracted blocks the shortest period over the settled one now reads 0.9998 at tt,
0.9999 at ss, 0.9998 at ff, 0.9998 at sf and 0.9998 at fs. The first high phase is still
short. The wake bench's figure leaves it out, since only a clean start of the clock would
lengthen it.
