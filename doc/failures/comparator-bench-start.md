# Comparator block bench started by ngspice's fallback

## What was seen

The comparator's block bench had no nodesets and let ngspice fall back on a pseudo-transient
(`optran 0 0 0 1u 10m 1m`) where Newton's method failed. On commit 2ee7c24 it fell back in 2 of its
five runs at tt and 3 at ss_cold; on commit 0f45ded the fallback stopped at code 15 at ss_cold,
and in the crossings on 6aa2075 at ff 3.6 V 0 C. A figure from a fallback rests on a state that is
not the circuit's own DC solution.

## Cause

From ngspice's own start (every node at 0 V) Newton's method did not converge, and gmin and source
stepping sweep the DDA output through the comparator's hysteresis window, where the loop through
the steering pair has more than one solution along the stepping path.

## Fix

The bench now gives nodesets for its rest state: inp1 lies 1 mV under vin in every run, so the DDA
output rests 4 mV under vcm, under the trip at every code, and both comparators rest low. vcm sits
above ref by the threshold current less the hysteresis sink and the divider's current through
350 kohm, and the nodes that follow vcm move with the code. The fallback is switched off
(`optran` with a step of 0 and `strict_errorhandling`), so a run whose operating point fails ends
with an error and prints no figure, and each run checks that its first point is at rest before it
prints. At tt, ss_cold and ff_hot all five runs reached their operating points from the nodesets without the fallback
(`signoff sim` on the working tree of the commit that adds them), with 2.04, 2.25 and 1.81 mV of
hysteresis at code 8 and 5.56, 6.24 and 4.90 us of delay; the crossings are in `doc/crossings.md`.
