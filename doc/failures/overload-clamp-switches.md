# Output clamp through the fast-settle switches

## What was seen

The second scheme made the reset proportional: the window pair's excess current over 80% of its
tail charged the second pair of fast-settle switches' gate node (1 pF, 31 nA sink) through an NMOS
diode, so the switches conducted only as much as kept pre_out at the edge. On a copy of the working
tree after commit 1df8f16 (schematic blocks and preamplifier), with the recovery benches as they
are now, tt passed both benches. At ss_cold with the 1.6 nF reference, pre_out still stood 1.40 V
above vcm_pre at 100 ms and none of the three spikes was detected. At ff_hot the clamp oscillated
from 2.5 ms on (pre_out between 80 and 250 mV above vcm_pre, the DDA output between -178 and
+92 mV) and both benches stopped on a comparator edge.

## Cause

At ss_cold the diode's drop kept the gate node near 2.0 V, which with vn at 1.59 V never turned the
switch on. The loop also held two integrators, the gate node and Cf, so it had no phase margin where
the switch's subthreshold conductance made its gain high.

## Fix

The excess current was then made to flow into the feedback network through one NMOS, so that Cf
is the loop's only integrator and the clamp reaches every corner's supply (the notes 'Clamp device
too strong for the operating point' and 'Output clamp that oscillated in the drawn
preamplifier').
