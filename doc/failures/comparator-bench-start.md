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

The bench now starts from nodesets for its rest state, and ngspice's transient operating point is
switched off (`optran` with a step of 0, which in ngspice 45 leaves a failed operating point
failed) with `strict_errorhandling`, so a failed start ends the run before any figure. At tt,
ss_cold and ff_hot all five runs then reached their operating points without the fallback. The
hand-written nodesets did not hold in mismatch samples, and the first check of the rest assumed a
DDA without offset; the note on block bench starts in samples gives the generated nodesets and
the present check.
