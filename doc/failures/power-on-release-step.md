# Output rests high at threshold code 0 after power-up (ff_hot)

## What was seen

At ff_hot the trim bench's power-up at threshold code 0 ended with the spike output high
(`trim_code0_rest` = 1, lower trip at -0.77 mV). At code 0 the upper trip is only 0.71 mV above
vcm_out and the lower trip 0.77 mV below it, so a rest anywhere between them keeps whichever state
the power-up left.

## Cause

A probe of the power-up (schematic blocks, extracted preamplifier, ff_hot) showed the comparator
low at 1.67 ms, before the power-on pulse ended. When por fell in a few nanoseconds, the preamp's
reset switches left their channel charge on the feedback capacitor, and the preamp output stepped
10 mV down. It relaxed back through the pseudo-resistors with about 4 ms. That ramp, about 3 mV/ms
at first, held the DDA output up to 0.71 mV above vcm_out (gain 4 times the ramp times the two
sections' difference in time constant), which crossed the upper trip at 2.44 ms. The output then
stayed high, with the rest at +0.1 to +0.5 mV inside the window.

## Fix

The last por driver now pulls down through a 31 nA current limit into 1 pF, so por falls from 3.6 V
in about 100 us. The switches turn off slowly and their charge returns through the channel to the
driven side. In the same probe the preamp output moved 2 mV at the release instead of 10 mV, the
DDA output stayed between -0.1 and 0 mV from 2.5 ms on, and the output rested low. The limit
draws no current once por is low.

Attempts: one always-on 20 nA threshold unit, which lifts code 0 to 0.75 mV (kept, it sets the
rest low at tt and ss_cold); then the slow por edge, which closes ff_hot.

The startup and trim power-ups at tt later stopped on 'timestep too small' at 2.094 ms and
2.099 ms, inside this slower fall. The slow release may pass the preamp's follower through a range
of switch resistance in which its loop is less stable. That is not yet checked, and those rows are
open in `signoff/pending`.
