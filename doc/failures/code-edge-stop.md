# Code edges of 5 or 10 ns stop the transient

## What was seen

The first code_step bench drove the threshold pins with 5 ns and then 10 ns edges, as the other
benches drive the supply ripple. Both stopped with 'timestep too small' on vdd, the step at
2.5e-17 s: with 5 ns edges at 1.000 ms, the step from code 8 to 5, and with 10 ns edges at
3.000 ms, the step back to 8 (`signoff sim` of code_step at tt on copies of the working tree of
the commit that adds the bench, with only the edges changed).

## Cause

Not traced inside ngspice. Every stop lies on a code edge, where switches in the bias block turn on
and off at once; it is of a kind with the comparator-edge stops in the note on transient steps on
vdd.

## Fix

The code pins' edges take 20 ns in the fixture, which every bench shares; with 20 ns the code_step
bench ran through at tt, ss_cold and ff_hot. Static pins change far slower in an SoC. The stop stays
listed under `transient_steps` in `signoff/pending`, because its cause is not understood.
