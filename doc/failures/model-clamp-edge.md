# A model clamp held at the window's edge missed the transistors by 21%

The first model of the output clamp held pre_out at the window's edge above vcm_pre. Measured
in DC on the extracted preamplifier, the edge is almost the same at every corner (about 99 to
102 mV). 0.5 ms after a 10 mV fall of the recording electrode, though, the transistors were still
coming down at ss_cold (125.4 mV) and had already crept under the edge at ff_hot (89.5 mV), so a
fixed edge missed the clamp bench's figure by about 21% at ss_cold against the model_clamp row's
15%.

Cause: the clamp is a sink that takes charge off the feedback capacitor. Its pull grows with the
excess over the edge, at a rate set by the sink's slope and the capacitor, and is limited by the
sink's full current. The charge that it removes stays on Cf, and the pseudo-resistors relax it
afterwards, so pre_out keeps moving after it reaches the edge.

Fix: the model's clamp pulls pre_out toward the edge with a time constant (capacitor over the
sink's slope), never faster than the full sink current allows, and moves the high-pass base by
the same charge. The model bench takes the edge, slope and full current from a DC sweep of the
clamp's sink and the capacitance from the sign-off's netlist. The model then lies 0.26%, 5.30%
and 4.95% from the transistors at tt, ss_cold and ff_hot (`signoff sim` of the model bench on
the model's working tree, extracted preamplifier before its redraw).
