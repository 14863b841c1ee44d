# Preamplifier layout failed DRC on Via1 width

The first DRC run of the preamplifier layout reported 320 Via1 cuts that broke V1.a (width
exactly 0.19 um).

Cause: the script drew each cut as a box around a centre that was off the 5 nm grid, and snapped
the four edges one by one. Half of the cuts came out 0.185 or 0.195 um wide.

Fix: `cut()` in `layout/preamp.py` snaps the centre first and then draws the cut at its exact
size. Every contact and via of the script goes through it.
