# Preamplifier layout failed DRC on NWell around the well taps

The first DRC run of the preamplifier layout reported 9 places that broke NW.e1.

Cause: each PMOS row's NWell enclosed its tap strip by 0.6 um. Inside ThickGateOx the kit asks
for 0.62 um, against 0.24 um for thin oxide.

Fix: the NWell of every PMOS row now extends 1 um past its tap strip.
