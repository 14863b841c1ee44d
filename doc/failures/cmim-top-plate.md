# Preamplifier input node moved by 0.4 V

In the first preamplifier, the non-inverting input node settled at 0.97 V instead of vcm at
1.4 V, and the figure changed from run to run.

Cause: the kit's cap_cmim has a 55 mohm resistor in series with its top plate (the PLUS pin).
With the top plates of 100 Cin units on the pseudo-resistor node, the round-off current of those
resistors was large against the pseudo-resistors' picoamperes.

Fix: every Cin and Cf unit has its bottom plate (MINUS) on the pseudo-resistor nodes vn and vp.
The layout must keep that orientation.
