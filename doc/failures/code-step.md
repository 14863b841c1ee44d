# A threshold code change overshoots the new trip

## What was seen

The code_step bench steps the threshold code from 8 to 5 at 1 ms and back at 3 ms, with no spike
and a clean supply. After the step down the DDA output stood over the new trip by 0.98 mV at tt,
0.66 mV at ss_cold and 1.29 mV at ff_hot, for about 4 to 14 us. No pulse came, but a part whose
comparator offset lowers its trip by more than that would give one at each code change.

## Cause

Each threshold unit returns its 20 nA through the 40 kohm threshold resistor into vcm_out, so a
code change moves vcm_out by 0.8 mV a code with vcm_out's time constant, and the DDA, whose
reference is vcm_out, follows only to about 10 kHz. For a few microseconds the threshold node has
moved and the DDA output has not.

## Fix

The trim procedure ignores the spike pin for 100 us after each code change; the DDA output settles
to 0.1 mV of its rest within 71.7 to 81.8 us at the three corners (rows `code_step_settle_*`). A
complementary path for each threshold group, which would return the units of a group that its bit
turns off into vcm_out so that vcm_out carries the same current at every code, was tried in a copy
of the bias netlist: from the code-8 state Newton's method failed at flipped codes (NaN at code 10
at tt), and it was not adopted in this round.
