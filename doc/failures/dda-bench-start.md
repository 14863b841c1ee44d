# DDA block bench started by ngspice's pseudo-transient

## What was seen

The DDA's block bench went straight to ngspice's pseudo-transient (`optran 0 0 0 1u 10m 1m`) for
its operating point, because Newton's method could fail on its netlist. In the crossings it did so
at all six crossings, and at 70 C the state it reached was not the DC solution: the DDA drew
3.197 uA at ff 3.0 V 70 C and 3.238 uA at ff 3.6 V 70 C with worst-case passives, against 3.135
and 3.136 uA at the operating point that Newton's method finds there (`make crossings` and
`signoff sim` of the dda bench on the working tree of the commit that mends it). The AC figures
moved by under 0.1%.

## Cause

With vcm through 350 kohm the DDA has a false equilibrium, and the comparators' hysteresis lies on
the gmin and source stepping path, so Newton's method from ngspice's own start could fail. The
10 ms pseudo-transient then ends before the slowest nodes settle at 70 C.

## Fix

The bench gives nodesets for its rest state, as the comparator's bench does: the DDA outputs at
vcm, vcm above ref by the threshold current less the hysteresis sink through 350 kohm, and every
comparator low. The pseudo-transient is switched off (`optran` with a step of 0 and
`strict_errorhandling`), so a failed operating point ends the run before any figure. Newton's
method converged at tt, ss_cold and ff_hot and at the six crossings.
