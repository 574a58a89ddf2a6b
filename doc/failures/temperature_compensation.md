# Temperature compensation, the attempts

## What failed

Before compensation the clock fell 12.85 to 13.14 % from -40 to 125 C at every corner,
against the stretch row's 8 %. The load gives about 8.5 points and the ring constant k the
rest. Every resistor of the kit that ngspice models faithfully has a positive
coefficient, so the compensation is a PMOS in parallel with each of the nine loads, just
above its threshold, with its gate line from a new block, whirl_tempco. The line sits at a
fixed fraction of the VSG of a PMOS diode that carries a mirror of the ring's tail
current. The attempts below differ in where the devices sit between weak and moderate
inversion and in how much of the diode's feed the divider takes.

Each spread is the temp bench's peak-to-peak figure at 1.8 V on the schematic core
(`signoff sim signoff/whirl.toml temp --corner tt,ss,ff,sf,fs --at code=0,8,15
--schematic`), in the order tt, ss, ff, sf, fs.

## Attempts

| attempt | devices and bias | spread at code 8 (%) | code 0 (%) | code 15 (%) | why it fell short |
|---|---|---|---|---|---|
| 1 | device 6/1 um, diode 4/1 um, divider 0.8 of 400 kOhm, sink 5 uA | 12.76, 12.76, 12.51, 12.75, 12.76 | not run | not run | the devices sat 60 mV below threshold and carried 0.3 % of the load current (one-off operating points at tt, decks not kept) |
| 2 | device 36/1 um in four fingers, diode 8/1 um, divider 0.9 of 430 kOhm, sink 5 uA | 2.50, 3.07, 3.53, 3.07, 3.20 | 5.27, 6.11, 4.47, 6.13, 4.55 | 8.11, 6.07, 10.68, 6.72, 9.71 | code 15 over-compensated at tt, ff and fs (see below) |
| 3 | device 36/0.5 um, diode 32/0.5 um, divider 0.87 of 860 kOhm, sink 10 uA | 8.17, 8.29, 7.82, 8.89, 7.30 | 8.34, 8.47, 7.98, 9.08, 7.37 | 7.68, 7.80, 7.48, 8.05, 7.11 | weak inversion, so too little effect (see below) |
| 4 | device 26/1 um in two fingers, diode 24/1 um, divider 0.9 of 860 kOhm, sink 10 uA | 5.38, 5.53, 4.97, 6.14, 4.56 | 6.17, 6.31, 5.78, 6.96, 5.26 | 3.95, 4.18, 3.56, 4.42, 3.34 | too weak at code 8, and 310.4 uW at tt, over the 30 uW that the compensation may add |
| 5 | device 33/1 um in two fingers, bias of attempt 2 | 3.64, 4.31, 2.92, 4.32, 3.05 | 6.80, 7.57, 5.75, 7.61, 5.84 | 4.32, 3.11, 5.94, 3.50, 5.26 | kept |

Two runs at the five corners bracketed attempt 5, with the bias of attempt 2 and two
fingers on the device. At tt a 30 um device gave 4.58, 7.73 and 2.35 % at codes 8, 0 and
15, and a 36 um device gave 2.94, 5.76 and 6.74 %. At 36 um code 15 reached 9.05 % at ff.

## Causes

In attempt 2 the divider drew about half of the sink's 5 uA (2.5 of 4.9 uA in a one-off
operating point of the schematic replica loop at tt, deck not kept). The diode's share of the
sink therefore grew faster than the tail current with the code, and with it the
compensating share of the load. At code 15 the clock rose with temperature by up to
10.7 %. Attempt 3 moved everything into weak inversion, where the share no longer
depended on the code. A device in weak inversion saturates once its VSD passes about
0.1 V, so it acts as a current source. The replica loop cancels a current source by
raising the tail, and the ring's time constant hardly moves. Attempt 4 returned to
moderate inversion with a 10 uA sink, so that the divider took a small share. The
steepening from the divider was lost with it, and the sink cost power.

## Fix

Attempt 5 keeps the bias of attempt 2 and sizes the device between the two runs that
bracket it, so code 8 stays near 4 % and the code ends stay inside 8 %. The extracted
core's figures are in the README's results and in the datasheet.
