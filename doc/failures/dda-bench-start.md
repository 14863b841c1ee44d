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

The bench starts from nodesets for its rest state and the transient operating point is switched
off (`optran` with a step of 0, which in ngspice 45 leaves a failed operating point failed: the
log then says "could not be simulated" and never "Transient op started"), with
`strict_errorhandling`, so a failed start ends the run before any figure. Hand-written nodesets
held at the corners but not in mismatch samples; the note on block bench starts in samples gives
the generated nodesets and the check that the start holds still.
