# Output clamp that oscillated in the drawn preamplifier

## What was seen

With the clamp device made 0.3 um by 4 um (see 'Clamp device too strong for the operating point'),
a whole `signoff run signoff/spike_channel.toml` on a copy of the working tree, with the extracted
preamplifier, met the 176 pF recovery rows at every corner, but the 1.6 nF bench stopped at all
three corners at about 5.17 ms with 'timestep too small'. Its record at tt shows the clamp
oscillating from 2.5 ms: pre_out between 70 and 121 mV above vcm_pre and the DDA output between
-24 and +31 mV, so the comparator kept switching after the bench's fine steps had ended. The same
run lost threshold samples 8 and 13 at tt to the same stop.

## Cause

A current into vn integrates on Cf, so the clamp loop's gain crosses unity at its transconductance
over Cf. The window pair gives about 1 uS from pre_out to the excess current, so the loop crossed
near 1.6 MHz, far past the preamplifier's own closed-loop bandwidth (about 32 kHz), and the
clamp node's pole, set by the picoamperes that hold pre_out at the edge, added more lag.

## Fix

The excess current now flows into an NMOS diode (XMcdiode, W/L 10), and XMclamp (W/L 0.1 here,
0.02 after the note 'Clamp leakage on the feedback nodes at 70 C') sinks a hundredth of it from vp,
which lowers out as a current into vn would. The loop's crossover falls a hundredfold, under the
preamplifier's bandwidth, and the diode carries a hundred times the clamp's current, so its pole
stays fast. On a copy of the working tree with the extracted
preamplifier (XMclamp at W/L 0.1, with a dummy on vn), the 1.6 nF bench held pre_out at 105 mV above vcm_pre from 3 to 20 ms at tt with the
DDA output steady within 0.1 mV, and met its rows at all three corners. Threshold samples 1 to 14
at tt ran through. The clamp bench (`clamp`) checks the clamp in 0.6 ms at every corner, and the
planted fault `window_reference` fails it.
