# Clamp of the V-to-I converter spread over the corners

## What failed

The first cut of whirl_vtoi clamped the control current at 115 % of its value at vctrl
0.8 V at ss, 131 % at tt and 151 % at ff, against the 103 to 118 % that the block's row clamp_ratio holds at
every corner. The current kept rising after the clamp took hold, by 13 % at tt between
vctrl 0.9 V and vdd.

## Cause

Three errors added up, each a few percent and each moving with the corner.

- The limiter, nine units of w=1 l=2 um in series with the drive device, saw its VDS
  follow first_stage once the control loop saturated. Its drain rose from 0.18 to 0.93 V
  at tt, and DIBL raised its current with it.
- The string mirror used low-VT devices at L = 1 um. The four feeds sit at vdd minus
  vctrl (1.0 to 1.6 V) and the diode at its VSG (0.5 V at ff), so the feeds gave up to
  7 % more than four times the diode at ff. The clamp compares the diode's current, so
  that error went straight into the ratio, and it also bent the transfer by 7 % in slope
  between the two halves of the range.
- The reference amplifier was a single stage driving cascode_gate, which sits about two
  VGS above ground. Its output window is referred to vdd, so at ss its load left
  saturation and at ff its pair did. reference_foot then sat 13 mV above vref at ss and
  16 mV below at ff, which moves the reference current by 3 to 4 %.

## Fix

- The limiter and every reference unit went to L = 8 um, and the ninth limiter unit to
  L = 10 um (about 0.8 of a unit) to centre the clamp. A cascode over the limiter held
  its VDS but took 0.6 V of headroom under mirror_gate that ss does not have.
- The string mirror went to ordinary pfet at w=1 l=1 um. Its output conductance is a
  third of the low-VT device's, and the mirror's pole stays above 10 MHz because the
  gates stay small.
- The reference amplifier became a symmetric OTA with both sides mirrored to its output,
  with long low-VT loads (w=2 l=4 um) and a low-VT reference cascode, so cascode_gate may
  sit anywhere between the rails. reference_foot now sits within 4 mV of vref.

| corner | clamp, first cut | clamp now |
|---|---|---|
| tt | 130.8 % | 111.5 % |
| ss | 114.8 % | 107.8 % |
| ff | 150.8 % | 114.6 % |
| sf | 128.3 % | 111.2 % |
| fs | 134.2 % | 111.9 % |

All figures are from `signoff sim sizing/vtoi.toml vtoi_dc --corner tt,ss,ff,sf,fs -j 2`
on the schematic, at code 8.

The clamp's knee is soft. The limiter is in triode at vctrl 0.8 V with about 91 % of its
saturated current, so control_top falls 5 to 8 mV short of vctrl there and the loop gain
at 0.8 V drops from 40 dB (at 0.5 V) to 29 to 34 dB.

The ninth limiter unit was later cut to about a fifth of a unit, which moved the clamp to
101 to 107 % of the current at vctrl 0.8 V (note "Highest frequency of whirl_vco at the fast
corner").
