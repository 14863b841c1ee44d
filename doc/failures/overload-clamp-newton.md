# Clamp device too strong for the operating point

## What was seen

With the clamp as a 1 um by 1 um NMOS from the comparison node into vn, both recovery benches met
their rows at tt, ss_cold and ff_hot (schematic blocks and preamplifier). The preamplifier's own
sign-off (`signoff run signoff/preamp.toml`, on the drawn and extracted block) passed too, but with
the note that the preamplifier layout bench's operating point at ss_cold had converged only by
ngspice's transient fallback: gmin and source stepping failed, and the fallback's state drew
9.30 uA with out 1.450 V against vcm 1.400 V, where the settled state draws 12.13 uA with out at
1.400 V. Before the clamp the same bench converged by gmin stepping.

## Cause

The comparison node swings between the rails while Newton's method iterates, and a strong device
from it into vn, which the pseudo-resistors hold with picoamperes, kept the iteration from
converging. Run by hand in the bench's folder, the operating point converged once that device was
removed, and failed with vcm at 1.39, 1.40 and 1.41 V with it in place.

## Fix

XMclamp is 0.3 um by 4 um, which still passes the 50 nA excess at 3.0 V. With it, the operating point
converged by gmin stepping at tt, ss_cold and ff_hot, and at ss_cold with vcm from 1.30 to 1.60 V.
The dummy on vp has the same size, so that the two inputs' leakage stays matched. In the drawn
preamplifier this clamp then oscillated, and the final clamp sinks its current from vp through a
divider (see 'Output clamp that oscillated in the drawn preamplifier').
