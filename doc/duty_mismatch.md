# Converter duty under mismatch

## Design

`whirl_conv` turns the differential swing of the fourth ring stage into the CMOS clock. It
compares each ring output about its own mean, so that an offset between the two outputs
does not move the clock edges.

Each ring output drives an nfet source follower (W = 2 um, L = 0.5 um) on a 5 uA mirror
unit. The follower bootstraps its own gate, so the ring node carries less load than it did
with the comparator pair on it, and the frequency at tt rose from 10.407 to 10.416 MHz.
Each follower drives a 12 x 12 um cap_mim_m3_1 (about 290 fF) into a comparator gate, and
a 150 kOhm res_high_po returns each gate to a shared bias. The high-pass has a time
constant of about 50 ns. Its phase lead does not move the duty, because the differential
signal keeps its half-wave symmetry. The shared bias is a diode of the pair's current
density between a 200 kOhm and an 80 kOhm res_high_po. It sets the gates one pair VGS
above the drop across the 80 kOhm resistor, and that drop becomes the tail's VDS.

The comparator is the symmetric OTA that the converter had before, resized for matching.
Its nfet pair is W = 16 um, L = 0.5 um in weak inversion on two mirror units (10 uA). The
pfet diodes and their mirrors are W = 3 um, L = 1.5 um, and the nfet turn-around mirror
is W = 1.5 um, L = 1.5 um, both in strong inversion so that their VT mismatch moves little
current. A squaring inverter with its threshold above vdd/2 (pfet W = 4 um, nfet
W = 0.5 um, both L = 0.5 um) centres the duty, and two inverters drive the clkbuf_4
and 20 fF as before.

| port | direction | use |
|---|---|---|
| vdd | supply | |
| vss | ground | |
| inp, inn | input | ring outputs `outp` and `outn` of the fourth stage |
| vbn | input | bias from `whirl_bias`, for W = 2 um, L = 2 um mirror units |
| clk | output | the clock, one sky130_fd_sc_hd__clkbuf_4 plus 20 fF |

The converter draws about 24 uA of bias current. The whole IP takes 275.6 uW at tt,
against 256.8 uW before.

## Where the spread came from

The first guess was the pfet mirrors of L = 0.15 um. Four trials at tt, each of 30
samples with seed 11, enlarged one group of converter devices 16 times in area at the
same W/L. A fifth trial enlarged all four groups. Each ran
`signoff sim signoff/whirl.toml osc --corner tt --samples 30 --seed 11 -j 3` on a copy of
the project that held the change.

| run | change | duty mean (%) | duty sigma (points) |
|---|---|---|---|
| base | converter as it was | 49.33 | 1.50 |
| mirror | pfet diodes and mirrors W = 16 um, L = 0.6 um | 48.83 | 2.80 |
| turn | turn-around mirror W = 4 um, L = 2 um | 50.00 | 1.38 |
| pair | input pair W = 8 um, L = 2 um | 49.21 | 1.55 |
| square | squaring inverter W = 4 and 2 um, L = 2 um | 46.72 | 1.74 |
| all | all four groups | 47.12 | 1.85 |

No group cut the spread by much. The turn-around mirror did the most. The longer pfets
made it worse, since the pfet_01v8 threshold rises from 0.69 V at L = 0.15 um to 0.99 V
at L = 0.5 um (sizing tables, tt) and the input pair, with its gates 0.2 V below vdd,
lost its VDS.

Eleven samples of the base run were then rerun from their own decks with the ring outputs
and the converter's nodes saved. The ring's own crossing of `outp` and `outn` already had
a duty sigma of 0.88 points, and it followed the difference between the means of the two
outputs, which ran from -9.4 to +10.4 mV. Measured with each output about its own mean,
the same eleven samples gave a sigma of 0.28 points. The converter added a sigma of
about 1.0 point on top of the ring. In the sample of lowest duty (46.85 %), removing the
mismatch of every converter device gave 48.68 %, and removing it from the turn-around
mirror alone gave 48.18 %. Removing it from any other group, from the bias and op-amp, or
from the clock load moved the duty by less than 0.05 points. The mismatch of a single
instance was removed by giving it `mult=1e12`, which divides its mismatch term to nothing
and leaves the device as drawn.

The ring's output offset and the converter, mostly its turn-around mirror, gave spreads
of about the same size. The repair removes the first with the coupling
and shrinks the second with area, with the comparator pair moved off the ring node.

## Results

The converter was sized on the schematic core, with its estimated wire loads and the
earlier 21.7 um node capacitor. Once the core was drawn, the same 200-sample record was
run again on the extracted core (capacitance only), with the converter, bias and op-amp as
schematics:

    signoff sim signoff/whirl.toml osc --corner tt --samples 200 --seed 11 -j 8

| figure, extracted core | mean | sigma | minimum | maximum |
|---|---|---|---|---|
| duty (%) | 50.29 | 0.62 | 48.57 | 51.62 |
| frequency (MHz) | 10.456 | 0.031 | 10.363 | 10.558 |

The frequency sigma there is 0.29 % of the mean. The crossing table on the extracted core
is in "Crossing runs". The rest of this section comes from the schematic core, with
estimated wire loads.

The record is 200 samples at tt, code 8, seed 11:

    signoff sim signoff/whirl.toml osc --corner tt --samples 200 --seed 11 -j 3

| figure, schematic core | mean | sigma | minimum | maximum |
|---|---|---|---|---|
| duty (%) | 50.22 | 0.59 | 48.63 | 51.54 |
| frequency (MHz) | 10.414 | 0.031 | 10.314 | 10.521 |

Before the repair the same command gave a duty mean of 48.96 %, a sigma of 2.08 points
and a minimum of 42.16 %.

The five corners below come from
`signoff sim signoff/whirl.toml osc loop startup --corner tt,ss,ff,sf,fs --samples 0`.
The loop's phase margin moved by less than 0.1 degree (worst 67.4 degrees at ss, code 0)
and the start-up ratios did not change.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| duty (%) | 50.34 | 49.68 | 50.89 | 50.05 | 50.56 |
| output swing (% of vdd) | 101.98 | 102.51 | 102.09 | 101.44 | 102.06 |
| supply power (uW) | 275.6 | 205.9 | 386.1 | 275.9 | 275.6 |

The crossings are nominal runs of
`signoff sim sizing/crossings.toml osc --corner ss,ff,sf,fs,ss_rc_low,ff_rc_high --at vdd=1.62,1.98 --at temp=-40,125 --samples 0`,
and each entry is the duty in %.

| corner | -40 C, 1.62 V | -40 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V |
|---|---|---|---|---|
| ss | 49.68 | 50.28 | 50.47 | 50.93 |
| ff | 49.73 | 50.22 | 50.48 | 50.88 |
| sf | 48.92 | 49.99 | 50.29 | 50.69 |
| fs | 50.02 | 50.63 | 50.74 | 51.14 |
| ss_rc_low | 49.47 | 50.22 | 50.58 | 50.82 |
| ff_rc_high | 49.76 | 50.37 | 50.47 | 50.94 |

The worst crossing is sf, -40 C, 1.62 V at 48.92 %. There the pfet diodes, whose
threshold is near 1 V at L = 1.5 um, leave the comparator pair little VDS at its
crossing, and the delay through the converter grows. A second gain stage ahead of the
comparator would allow short pfet mirrors again if this corner needs more margin.
