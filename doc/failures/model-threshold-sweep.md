# Threshold sweep of the model bench inside the channel

## What was seen

The first model bench read the threshold node at every threshold code from operating points of
the whole channel, as the trim bench does at codes 8 and 15. At tt, codes 1, 2, 3, 6 and 7 gave no
operating point. Newton's method, gmin stepping, source stepping and ngspice's transient fallback
all failed there, and codes 0, 4 and 5 converged with the spike pin high, so the node showed the
lower trip. These failures alone took 10 minutes of the deck.

## Cause

The comparator's hysteresis gives the channel two operating points wherever the DDA output at rest
lies inside the hysteresis window or close to it, which is the case at the lowest codes. The
benches' nodesets also start the spike pin high below code 8, because they were fitted at codes
where it rests high.

## Fix

The model bench reads the threshold node from a deck of the bias block and the comparator alone,
with the comparator's input held 5 mV below vcm_out, under the lower trip at every code. Every code
then has one operating point with the spike pin low. At tt the node matches the channel's
operating points at codes 8 to 15 to within 0.01 uV (7.34158 mV at code 8 in both), and the deck
takes 48 s with its ramp, step and power-up. It was run by hand on the tt header and cells of
`signoff sim signoff/spike_channel.toml model --corner tt`.
