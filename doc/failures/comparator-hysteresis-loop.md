# Comparator hysteresis loop folds the stepping path

The comparator's hysteresis is a 40 nA sink that is drawn from ith while the comparator is high,
which lowers the trip by 1.5 mV across the 37.5 kohm Rth. In the first design the sink was
steered by `high`, the output of the first inverter. With that loop, Newton's gmin and source
stepping failed on the whole channel at ss_cold and ff_hot, and the state found lay outside the
hysteresis window.

Cause, as far as it was traced: the inverters keep the loop gain far above one even under large gmin shunts and at a few
tenths of the supply, so the comparator is bistable along almost the whole stepping path. The
DDA's output does not sit still on that path. A source sweep of the block bench puts it 120 mV
above vcm at 20% of the supply and brings it back down through the trip at 27%. The solution
branch then has a fold, and stepping stops there.

Fix: a differential pair (XMSH and XMSL, 2u x 0.5u) with its gates on the first stage's two
outputs, `first` and `diode`, now steers the sink between ith and vcm. No inverter is inside the
loop, and the loop gain falls with the first stage's gain under gmin. The hysteresis is 1.55 mV
at tt in the block bench, and the vcm current changes by about 1 nA between the states.

Whole-channel operating point by Newton's method, code 8, five supplies 10 mV apart:

| Corner | Inverter steering | Pair steering |
|---|---|---|
| tt | 1 of 5 | 1 of 5 |
| ss_cold | 0 of 5 | 0 of 5 |
| ff_hot | 1 of 5 | 5 of 5 |

ss_cold fails without any steering as well, because of the preamplifier (see the note on the
operating point). tt still fails. If you degenerate the pair (an NMOS of 0.45u x 80u in triode in
each source), tt converges in 5 of 5 and the block bench converges by Newton at every corner, but
the static hysteresis drops to about 1.0 mV and the offset sigma over 40 samples read 1.04 mV
against 0.85 mV. That trades the function
for the solver, so it is not used.

## Source ramp of optran

With a source ramp (`optran 0 0 0 1u 10m 1m`), ngspice 45 holds every current source that has
only a DC value at zero, in the operating point and in the transient that follows. The block
bench then showed a comparator with no bias current. Give each current source a flat pwl (for
example `dc 1u pwl(0 1u 1 1u)`), which ngspice ramps and then holds correctly.
