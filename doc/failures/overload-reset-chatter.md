# Overload reset that chattered

## What was seen

The first scheme closed a second pair of fast-settle switches (vn to out, vp to vcm) whenever pre_out
left a window of about 0.23 V around vcm, through a NOR gate, a pull-up and a 1 pF node that fell
over about 100 us. With the 1.6 nF reference electrode at tt (schematic blocks and preamplifier, on a
copy of the working tree after commit 1df8f16), pre_out ran up at about 0.5 V/ms after the power-on
pulse, was thrown back to vcm, ran up again and was reset every 0.3 to 0.6 ms. Each reset moved the
DDA output by up to 200 mV, so the comparator switched at every reset. The transient, which took
up to 20 us steps after the power-up, stopped at 3.32 ms with 'timestep too small, trouble with node
vdd' on one of those edges, as in the earlier note on transients on the supply node.

## Cause

A reset that moves pre_out across the window is a step for the band-pass, whatever its timing. Until
the electrodes settle (about 60 ms with the 1.6 nF reference), the reset repeats, and so do
the comparator's edges, at times no bench can know in advance.

## Fix

The reset was replaced by a clamp that holds pre_out at the window's edge and never throws it back
(the notes 'Output clamp through the fast-settle switches' and 'Clamp device too strong for the operating point').
