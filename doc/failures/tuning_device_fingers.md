# Tuning device drawn as three fingers

## What failed

The placeholder of whirl_vco_load wrote each load's tuning device as one instance of three fingers (`nf=3`), and the first fixture of the servo did the same with W = 1.26 um, three fingers of the 0.42 um unit. Against the single-finger tenth device, the ratio bench of the servo configuration read each load's current 0.01 % from three times the control current at tt, but +32 % at ss, -15 % at ff, +113 % at sf and -55 % at fs at the low end of the range. The servo held `sense` within 0.3 mV of `vref` at every corner, so it was not the cause.

## Cause

The kit shifts the threshold of pfet_01v8 at each corner by an amount scaled with the instance's whole width and with its width times length, not with the width of one finger. A three-finger instance of 1.26 um takes a smaller shift than a single 0.42 um finger, so at every corner but tt the loads and the tenth device have different thresholds. Near threshold, at the low end, a few tens of millivolts double or halve the current.

## Fix

Each load's tuning device is three single-finger instances of W = 0.42 um, like the tenth device. The fixture then reads every ratio within 0.21 % at all five corners and both ends. The layout must keep three separate devices, and the extraction must report them so.
