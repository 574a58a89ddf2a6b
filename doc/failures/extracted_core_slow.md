# Extracted core below the frequency limit

## What failed

The first full run of `signoff/core.toml` passed drc and lvs but missed freq_typ. The
ring ran at 9.591 MHz at tt on the extracted core, below the limit of 10.1268 MHz.

## Cause

The extraction put 62 to 84 fF of wiring on each ring node, against the 5 fF that the
schematic had estimated. Between 46 and 54 fF of it went to vdd through the met4 that
covered each whole top plate. Magic orders the MIM planes apart from the metals, so it
counts met4 over the capm against the met3 plate below as if the capm did not shield it.
The lanes of outp and outn also ran side by side to the top row of capacitors, and their
channel tracks were neighbours. That gave 12.6 fF between the two nodes of one stage,
which swing in opposite directions and so load each node twice over.

## Fix

Each top plate now carries met4 only over four via3 at its left edge. The p lanes run left
of the p column and the n lanes between the columns, 2.5 um apart. The channel orders its
tracks rep, p1 to outp, then n1 to outn at a pitch of 1.6 um, so only nodes 45 degrees
apart are neighbours. That left the core 0.5 % above the limit and put 10.44 MHz half a
trim step from code 8, so the row trimmed_error reached 2.04 % at sf. The node MIM was then
cut from 21.7 to 21.4 um, about 26 fF a node, which brought code 8 back to the target.

| layout | largest wiring on a ring node | freq_typ at tt |
|---|---|---|
| full met4 plates, p and n lanes side by side | 83.8 fF | 9.591 MHz |
| met4 over one row of via3, lanes outside the columns, tracks reordered | 30.1 fF | 10.1213 MHz |
| n lanes between the columns, track pitch 1.6 um | 25.7 fF | 10.1286 MHz |
| met4 pad at the plate edge, lane pitch 2.5 um | 19.9 fF | 10.1798 MHz |
| node MIM 21.4 um instead of 21.7 um | 19.8 fF | 10.4545 MHz |

Each frequency comes from `signoff run signoff/core.toml`, and each wiring figure from the
netlist of `signoff extract signoff/core.toml whirl_core` for the same layout.
