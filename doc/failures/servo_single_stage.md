# Tuning servo as a single stage

## What failed

The first servo was a single-stage amplifier, an nfet pair (W = 0.5 um, L = 2 um) on a pfet mirror, with 0.5 pF from `vtune` to vdd and nothing else on `sense`. Its phase margin at the low end of the range was 33.7, 37.2, 36.4 and 29.1 degrees at tt, ss, ff and fs, against at least 45. At sf the pair left saturation at the clamp, the DC gain fell to 25 dB, and `sense` sat 51 mV above `vref` at the low end, enough to move the ratio by about 4 % (estimate from the device's gds).

## Cause

Between `vtune` and `sense` the tenth tuning device gains its own gm over gds, 8 to 25, and `sense` has only its output resistance (0.3 to 5 MOhm) against a few fF, a pole of a few MHz at the low end. The amplifier's gm had to be very small for the loop to cross below that pole, which a pair can give only with a gate too large for `sense`, or with a capacitor so large that the amplifier slews through every step. The single stage also had too little gain for the offset, and at sf it had no room below `vtune` for the pair.

## Fix

Six res_high_po strips, 300 kOhm in all, tie `sense` to `vref`. They hold the gain through the tuning device at about 1 to 5 and raise the sense pole near 50 MHz, and they carry no current once `sense` sits at `vref`. The amplifier became two stages with Miller compensation, so `vtune` reaches from below 0.42 V to within 40 mV of vdd, with 63 to 81 dB of loop gain at 1 kHz. The phase margin is now at least 60.5 degrees and the ratio within 0.21 % at every corner and both ends. A later try with a wider pair (W = 4 um) and a longer mirror (L = 1 um) to lower the offset left the pair too little VDS at ss, -40 C (offset -4.4 mV, ratio -4.4 %) and cut the margin to 46 degrees at tt, so the mirror stays at L = 0.5 um.
