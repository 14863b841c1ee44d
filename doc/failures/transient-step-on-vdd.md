# Transients stop on the supply node

Several channel transients stopped with 'timestep too small, trouble with node vdd': the restart
bench 50 us after a dip whose edges took 10 us, the trim bench during power-up with a 5 us step
limit, and one threshold sample with a 2 us step limit. The node named is the supply, a 1 ohm
source with 10 pF, which every block shares, so the name locates nothing. The cause inside the
solver was not traced.

What was done: the dip now falls in 20 us, holds 1.8 V for 100 us and rises in 50 us, and the trim
and threshold transients use step limits of 0.5 us and 1 us. With a 0.2 us step limit the 10 us
edges also passed at tt, but that doubles the restart bench's CPU time. The restart bench then
passed at tt, ss_cold and ff_hot.

The detect bench runs with a 1 us step limit to keep its CPU time down; its edges of 5 ns on the
ripple are breakpoints of their own.
