# Time step too small when the comparator switches

After the breakpoints were removed, the function bench stopped at 1.08 ms, on the first crossing
of the trip, with 'Timestep too small ... trouble with node vdd'.

Cause: the comparator's output and its hysteresis steering switch within nanoseconds, and the
step that ngspice took into that edge was up to 5 us long. The solver could not recover from the
jump in one step. With breakpoints every 5 us the steps had been short by accident.

Fix: every whole-channel transient limits its step to 0.5 us, and the bench supply has 10 pF of
decoupling on vdd behind its 1 ohm source. The 10 pF does not filter the 5 ns ripple edges
(the time constant is 10 ps). A 1 us limit was not enough once the operating point came from the
pseudo-transient: the function bench then stopped the same way at 5.08 ms, on the third spike.
