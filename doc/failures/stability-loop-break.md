# Stability bench read nonsense margins

The first stability run printed 385 and 362 degrees for the two sections and 24 degrees for the
DDA.

Cause: the fixture's tissue source has an AC magnitude of 1 for the AC and noise benches, and
the stability deck inherited it. The preamplifier output then carried the tissue signal, which
drove every loop from outside, so the ratio of the probe voltages was not a loop gain.

Fix: the stability deck sets the tissue AC to 0. The margins at tt then read 90 degrees for the
preamplifier, 71 degrees with the power-on pulse high, and 82 and 76 degrees for the sections.
