# Blind after an electrode step

## What was seen

A 10 mV fall of the recording electrode with a 5 ns edge drives pre_out about 0.94 V up. The design
review (case 26) measured on commit e0459b2: at ss_cold, with 3.0 V, the preamplifier stayed
saturated and 2 of 20 spikes were detected, none after the step. At tt and ff_hot the output stayed
inside its swing and 20 of 20 were detected. A rise of the same size recovered within
microseconds.

## Cause

With out above vn, the pseudo-resistor's source is vn and its Vgs stays at the replica's, so it
carries at most g x UT, near 0.5 pA, and Cf relaxes at 2 to 5 mV/ms. Below vn its Vgs grows with the
output, which is why the other sign recovers at once.

## Fix

The output clamp pulls pre_out back to about 0.12 V above vcm within microseconds and then lets it
go; the residual relaxation is the electrode's own 0.6 mV over 17 ms. The recovery bench steps the
recording electrode down at 112.9 ms and up at 130.9 ms, and counts spikes and pulses from 5 ms after
each step (`recovery_fall_*`, `recovery_rise_*`). A pseudo-resistor that conducts strongly on both
sides was not needed for these rows and was not built.
