# Clean-supply benches ran 25 times too many steps

The function bench at tt took 3 min 42 s for 10 ms and wrote 56,000 time points, most of them
nanoseconds apart.

Cause: the fixture's supply source was a pulse with equal levels when no ripple was asked for.
ngspice still sets a breakpoint at every edge of a pulse and restarts with tiny steps after each
one, so a 100 kHz pulse costs 4,000 restarts in 20 ms. The noise source did the same every 10 us
with a zero amplitude.

Fix: with no ripple the pulse period is 1 s, and with no noise the noise source samples once a
second, so the clean benches have no breakpoints of their own.
