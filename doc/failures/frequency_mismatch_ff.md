# Frequency mismatch at the fast corner

## What failed

Over 60 mismatch samples at ff (seed 29) on the extracted blocks the frequency's sigma was
0.97 % of the mean, against 0.33 % before the compensation, where the project wants at
most 0.5 %. The spread at ss was 0.28 %. Those figures are the design review's, taken
before whirl_tempco gained its start-up hold `xhold`. The hold adds a device to the
extracted netlist, so each seed draws other numbers for the devices after it. The same
command on the design with the hold, `signoff sim sizing/mismatch.toml osc --corner ss,ff
--samples 60 --seed 29 -j 3` (the command of `make mismatch`), read 1.12 % at ff and
0.30 % at ss.

## Cause

At ff the compensating devices carry their largest share, and the frequency follows the
gate line vcomp closely. Over 30 samples of the schematic IP at ff (seed 29, the osc bench
with vcomp also saved, a one-off deck not kept) the sigma was 1.14 %, vcomp's sigma
4.93 mV, and a straight line in vcomp explained 99.3 % of the frequency's variance at
-33.1 MHz/V.

`python3 sizing/mismatch_shares.py --corner ff --samples 100` splits vcomp's spread
between groups of devices on the schematic. Each group keeps its own mismatch and every
other device loses it, and the clock's share follows from a slope of 0.223 % of the clock
for each mV of the core's gate line. The column "before" is the design with the hold and
the op-amp as it is, "after" the design of attempt 4.

| devices with mismatch | block | clock sigma before (%) | after (%) |
|---|---|---|---|
| every device | | 0.95 | 0.88 |
| xdiode, 8/1 um | whirl_tempco | 0.52 | 0.52 |
| xsink, 2/2 um | whirl_tempco | 0.52 | 0.53 |
| xtop and xbottom, ten strips of 0.35 x 42.21 um | whirl_tempco | 0.16 | 0.17 |
| xmirror_diode and xmirror_out, 16/0.2 um | whirl_opamp | 0.48 | 0.36 |
| xinput_plus and xinput_minus | whirl_opamp | 0.22 | 0.14 |
| pair and tails of the replica | whirl_replica | 0.25 | 0.24 |
| the replica's load | whirl_replica | 0.13 | 0.13 |

The op-amp's offset moves rep, so the loop sets another tail current, which the sink copies
into the diode. The replica's own compensating device follows vcomp, so a low line makes
the loop raise the tail current, which lowers the line further. This feedback enlarges
every share in the table, and with it the share of any block that sets the tail current.

## Attempts

Each sigma is over 30 samples of the osc bench at ff on the schematic, `signoff sim
sizing/mismatch.toml osc --corner ff --schematic --samples 30 --seed 29 -j 3`. Each
temperature spread is from `signoff sim signoff/whirl.toml temp --corner tt,ss,ff,sf,fs
--schematic -j 3`, where the design before read 3.37, 4.07, 2.72, 4.09 and 2.85 % at
code 8 and 4.76, 3.49, 6.64, 3.93 and 5.86 % at code 15 (tt, ss, ff, sf, fs).

| attempt | change | sigma at ff (%) | why it was not kept |
|---|---|---|---|
| before | | 1.14 | |
| 1 | diode as two strings of two 8/1 um units in series, W/L still 8 at four times the area | 1.01 | at code 15 the spread rose to 6.80, 4.80, 9.62, 5.55 and 8.24 %, past the project row's 8 % at ff and fs |
| 2 | attempt 1, and the op-amp's input pair at 4/2 um | 0.88 | the diode of attempt 1, and the phase margin of attempt 3 |
| 3 | the op-amp's input pair alone at 4/2 um | 1.02 | the loop's phase margin fell from 60.0 to 49.8 degrees at ss and code 0 |
| 4 | attempt 3, and the Miller capacitor at 24 x 24 um | 1.03 | 1.02 % over 60 extracted samples, still twice the aim, for 1.2 degrees of the locked phase margin and 17 % more op-amp area |

In attempt 1 each unit of the stack sees only part of the drain voltage that lowers its
threshold, so the stack conducts less than the single unit. Its VSG grew faster with the
current, the compensation grew stronger at the high codes and weaker at code 0, and the
lower conductance let the sink and the op-amp move the line further. A one-off run of the
temp deck on the schematic outside signoff (deck not kept) gave three strings of three
units 10.63 % at ff and 8.98 % at fs at code 15, worse again.

The phase margins of attempts 3 and 4 come from `signoff sim signoff/whirl.toml loop
--corner tt,ss,ff,sf,fs` with every block extracted, where the design before read 60.0
degrees. The wider pair raised the loop's unity-gain frequency by about a fifth. The Miller
capacitor grew with it and the margin came back to 58.8 degrees. The pair's VDS at sf,
1.62 V and -40 C fell from 0.22 to 0.19 V (`signoff sim signoff/whirl.toml loop --corner sf
--at vdd=1.62 --at temp=-40`), where the loop's DC gain rose from 63.8 to 65.6 dB at code 8.

## Result

No attempt is kept. Attempt 4 lowered the sigma over the 60 extracted samples of `make
mismatch` from 1.12 to 1.02 % at ff and from 0.30 to 0.26 % at ss, with a temperature
spread at code 8 within 0.04 points of the design before at every corner. It cost 1.2
degrees of the locked loop phase margin at ss and code 0 (60.0 to 58.8 degrees) and
grew whirl_opamp from 919 to 1074 um2, for a tenth of the sigma, while the aim stays twice
as far. whirl_opamp and whirl_tempco therefore stay as they are, and the record "Frequency
mismatch at the slow and fast corners" gives the design as it stands.

## What is left

The fast corner misses 0.5 %, and the item stays in the pending list. The diode and the
sink alone each give 0.52 to 0.53 % at ff, more than the whole allowance, and neither can
grow. The diode's single 8 um finger at 1 um is the reference whose VSG the gate line
copies, and any other shape follows the current and the temperature differently, as
attempt 1 showed. The sink must copy the 4/2 um tail units over temperature. One-off runs
of the temp deck on the schematic outside signoff (decks not kept) moved the spread at fs
and code 8 from 2.85 % to 4.95 % with a 4/4 um sink and to 5.11 % with two strings of two
2/2 um units.

Scaling the sink, the diode and the divider together keeps the compensation's law and
lowers their shares as the square root of the current. Four times the current, about 26 uW
more at tt and past the 30 uW that the compensation may add, would still leave the sum of
the shares near 0.6 %, an estimate from the table above. Reaching 0.5 % at ff needs another
way to set the gate line, with less gain from the tail current and from the diode's
threshold to the clock.
