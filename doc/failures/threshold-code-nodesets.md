# Threshold codes under 8 started Newton's method with the spike pin high

## What was seen

The trim search needs a settled operating point at every threshold code. From the nodesets in
`benches/nodesets/channel.spice`, Newton's method converged at codes 8 to 15, but at codes 7 and
under it failed after gmin and source stepping at tt, and ngspice's transient fallback left the
spike pin at 3.3 V at code 5, where the trip lies 4.8 mV over the DDA output's rest and only the
low state is a DC solution.

## Cause

`tools/make_nodesets.py` takes each code bit's step from flipping that bit of the nominal code 8,
so the top bit's step came from code 0. At code 0 the comparator's hysteresis window holds the DDA
output's rest (upper trip about 0.9 mV over it, lower trip about 1 mV under it), so the operating
point has a high and a low solution, and Newton's method had landed on the high one. That step put
the spike pin and the comparator's inner nodes in the high state at every code from 0 to 7.

## Fix

The top bit's step is taken from code 9 to code 1, where the comparator has only its low state.
`make nodesets` now also checks every threshold code from 0 to 15 at tt, ss_cold and ff_hot, each
of which must converge by Newton's method directly from the written file with the spike pin low,
as a power-up leaves it. All 48 converged with the regenerated file.
