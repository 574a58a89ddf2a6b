# Highest frequency of whirl_vco at the fast corner

## What failed

In the first cut of whirl_vco each load's tuning device was three single pfets of
0.42/0.15 um, and whirl_vtoi clamped the control current at 107.8 to 114.6 % of its value
at vctrl 0.8 V. With vctrl at vdd the clock at ff (1.98 V, 125 C, code 3) ran at 14.89
MHz, against the 13.6 MHz of the row freq_rail, and the top of its range at 13.77 MHz.
The supply spread at the top of the range at ff was 2.10 %, against the row's 2 %. Both
figures are from `signoff sim signoff/vco.toml reach --corner tt,ss,ff,sf,fs -j 5` on the
schematic, where every other corner met both rows.

## Cause

Two errors added up at ff.

- The range widened with temperature. At ff and code 3 the top of the range rose from
  13.02 MHz at 27 C to 13.64 MHz at 125 C, while the bottom stayed within 0.7 % and the
  control current fell by 5 % with the strips. The tuning device carries the control
  current near its threshold and saturates part way through the 0.4 V swing, so it adds
  more than a conductance of current over 0.4 V, and more so when hot. The servo matches
  it only at the full swing.
- The clamp let the current rise by 14.6 % at ff, against 7.8 % at ss, and the clock
  rises faster with the current at ff.

The temperature figures come from one-off runs of the osc bench at ff and tt at 27 and
125 C, on the schematic, whose script is not kept.

## Fix

- Each tuning unit is now a stack of three 0.42/0.15 um pfets, and so is the servo's
  sensing device. The stack needs more VSG for the same current and saturates later in
  the swing. In the same one-off runs the widening at 125 C fell from 5.6 to 2.7 % at tt
  and from 5.4 to 2.4 % at ff. A stack of four gave no further gain and left the
  servo 0.17 V of headroom at ss.
- The ninth limiter unit of whirl_vtoi went from about 0.8 to about a fifth of a
  reference unit (w=0.5 l=20 um). The clamp now sits at 100.9 % at ss, 103.8 % at tt and
  106.5 % at ff (`signoff sim sizing/vtoi.toml vtoi_dc --corner tt,ss,ff,sf,fs -j 3`,
  schematic). The knee is soft, so the current at vctrl 0.8 V lost 0.5 % at tt and
  1.1 % at ss, which the range rows leave room for. A quarter of a unit left ff at
  13.56 MHz, too close to the row, and w=0.42 l=20 um left the block's operating point at
  ss without a solution in ngspice.

The figures after the fix are in the README's table of whirl_vco, from the run that it
names.
