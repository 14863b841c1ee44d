# Crossings started from another corner's state

## What was seen

`make crossings` on commit 6aa2075 failed the function bench at ss 3.6 V 0 C: its operating point
was reached only by ngspice's transient fallback, with the electrode 1543 uV off its DC level. The
benches' nodesets were parabolas in the supply through the settled states at ss 3.0 V 0 C, tt and
ff 3.6 V 70 C, so at 3.6 V they gave the ff state, and from there Newton's method did not reach the
ss solution.

## Cause

A node's level depends on the process, the passives and the temperature as well as the supply. A
fit in the supply alone puts every crossing whose supply belongs to another corner on that corner's
state. Even a fit in the supply, the process and the passives misses the bias block's supply
detector node (det2) by 177 mV at ss 3.0 V 70 C and 173 mV at ff 3.6 V 0 C, whose temperatures lie
70 C from their process's locked corner, and the threshold switches' drains (thd3) by 25 mV where
the passives go against the process.

## Fix

`tools/make_nodesets.py` now settles the channel at the three locked corners, at tt 0.1 V either
side of 3.3 V and at the six crossings. A crossing starts from the settled corner of its own
process; where Newton's method does not converge from there, the supply and then the temperature
are swept with that corner's models and Newton's method settles at the crossing's models. Each node
is fitted over [1, vdd - 3.3, (vdd - 3.3)^2, process, passives], where the file reads the process
from the kit's gate-oxide parameters and the passives from the poly sheet resistance. The
temperature cannot enter: ngspice's parameter expressions have no temperature.

A plain least-squares fit missed det2 by up to 177 mV at the crossings and spread that error over
the corners, and Newton's method then failed from the written file at ss_cold. The fit is now
weighted 10^4 to 1 towards the locked corners and tt's neighbours, which it holds within 1.7 mV;
the crossings keep errors up to 177 mV (det2) and 25 mV (the threshold switches' drains), from which
Newton's method converged at all nine corners and crossings at code 8 (the generator's own check,
on the schematic preamplifier). The crossings' record in `doc/crossings.md` is the run of all six
benches at the six crossings from these nodesets.
