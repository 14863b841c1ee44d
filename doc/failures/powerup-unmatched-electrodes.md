# Power-up with unlike electrodes

## What was seen

While por is high, vn and vp rise from 0 V to vcm_pre and each kicks its electrode through Cin by
about 88 mV, which decays with the electrode's own resistance and capacitance (17 ms for 100 Mohm
and 170 pF). The benches' two electrodes were equal, so the kicks cancelled. The design review
(case 25) measured on commit e0459b2, with the extracted preamplifier: with a 176 pF reference
electrode the DDA output rested 10.7 mV above vcm_out at 8 ms at tt, against a trip of 7.3 mV, and
six spikes from 8 ms gave 3 detections and 5 false pulses. With a 1.6 nF, 10 Mohm reference the
preamplifier sat at its upper rail past 19 ms and detected none.

## Cause

The difference of the two kicks is a differential input that decays over tens of milliseconds.
Its slope, amplified 100 times, reaches the band-pass, which turns a slope of pre_out into a
steady offset at the DDA output (about 65 us of the slow section's lag, times the DDA's gain). Above
vn the pseudo-resistor carries at most about 0.5 pA, so nothing pulls pre_out back once it has run
up.

## Fix

The preamplifier clamps its output at the top of a window about 0.12 V above vcm (see the
datasheet's overload section). While the electrodes drive pre_out upward, the clamp holds it at
the edge, so pre_out stops moving and the DDA output rests near vcm_out. The start-up time is
100 ms: the rows `recovery_start_*` and `recovery_large_*` count the spikes at 100, 106 and 112 ms
and every pulse from 100 ms on, after a power-up from 0 V. The runs that meet them are named in the
README.

The clamp needed four attempts, each with a note of its own: a reset that closed the fast-settle
switches ('Overload reset that chattered'), a clamp through those switches ('Output clamp through
the fast-settle switches'), a clamp device that was too strong for Newton's method ('Clamp device
too strong for the operating point'), and a clamp into vn that oscillated in the drawn
preamplifier ('Output clamp that oscillated in the drawn preamplifier').
