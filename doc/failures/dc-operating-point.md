# Operating point of the whole channel does not converge

Every block converges on its own bench, but the first whole-channel operating point failed at
every corner. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and
ngspice's transient fallback then ended in a false state (vcm_pre near 0.25 V, the power-on pulse
high, the DDA output near 2 V). The AC results built on that state were meaningless: the
preamplifier gain read -75 dB.

Cause, as far as it was traced: gmin stepping puts a shunt on every node, including the internal
nodes of each PSP transistor. Nets that carry nanoamperes and touch many instances lose their
current to those shunts during the stepping. The slow section's bias chain (0.98 nA units) and
the DDA's 125 nA tails starve first, the DDA output saturates high, its divider lifts vcm_out out
of the input range of its own second pair, and the stepping folds there. With the DDA's vcm on an
ideal source, or its inputs on ideal sources, the same netlist converges. A transient started
from the saturated state recovers within 1 ms, so the circuit itself does not latch.

Fix so far: the DDA's input devices were drawn as two units of 100u x 10u a side in place of
twenty units of 10u x 10u. Area, gm, currents and mismatch are unchanged, and the typical corner
now converges by dynamic gmin stepping. The following did not help and were taken out again:
nodesets on about 30 nodes, gmin, itl1, abstol, vntol and pivtol changes, KLU, a pseudo-transient
operating point (optran), ideal resistors in place of every rppd, a 4 Mohm DDA divider, and
merging the bias block's unit devices.

Still open: Newton's method with gmin and source stepping fails at ss_cold and ff_hot, in
mismatch samples, and in the stability bench at tt, whose netlist differs from the top level only
by its loop probes. At ss_cold the
preamplifier alone fails, because its pseudo-resistors conduct about 1e-17 S when cold. At
ff_hot the comparator's hysteresis loop is the likely trap. `.options rshunt=1e12` makes the
channel converge, but it is not used, because it moves the pseudo-resistors' operating point and
raised the preamplifier's low corner from 0.1 Hz to 88 Hz.

Workaround in the benches: every whole-channel deck finds its operating point by a 10 ms
pseudo-transient from power-up (`optran 0 0 0 1u 10m 0`). It converges in most runs at all three
corners, but still stops with 'timestep too small' in some: preamp_ac and preamp_noise at ss_cold,
psrr at ff_hot, some cutoff codes of the band search, 15 of the 40 threshold samples, and the
noise analysis of the detect bench. The power-on pulse closes the fast-settle switches during the
first 2 ms of it, as in a real start-up. The preamplifier's pseudo-resistors then settle over
seconds, so its output can rest up to about 0.1 V away from vcm_pre in that state, and figures
that depend on the pseudo-resistors' bias (the low corner f_low_hz) come from that state, not
from a settled one. The fault remains open until the operating point converges by Newton's
method at every corner.
