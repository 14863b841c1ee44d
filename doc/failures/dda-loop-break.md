# DDA loop gain measured at the wrong place

The first stability bench broke the DDA loop at the gate of the second input pair and read a
phase margin of 24 degrees, while the DDA's own bench read 77 degrees.

Cause: the DDA's feedback divider returns to vcm_out, whose 356 kohm reference also drives the
second pair's other gate. A break at one gate leaves the path through vcm_out closed, and that
path alone is positive feedback, so the ratio measured at the gate was not the loop gain of the
channel. The DDA's own bench had held vcm on an ideal source, which removes the path.

Fix: the DDA core now brings out its output and the top of its divider separately, and the
stability bench breaks the loop between them, where every feedback path passes. The bench uses
Tian's method (a voltage and a current injection) there, because the 400 kohm divider is not a
high impedance against the output stage.
