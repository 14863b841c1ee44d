# Supply ripple on vcm_out and the bias outputs

vdd reached the comparator's differential input (DDA output against ith) only 32.2 dB down at
100 kHz, so 50 mVpp of ripple gave 1.23 mVpp against 1.62 mV of hysteresis.

Cause, found by AC analysis of the bias block with the DDA and the comparator: the ripple entered
through the bias block's own mirrors. Every NMOS mirror output had tens of femtofarads of drain
capacitance to vss, so the PMOS diode that it fed (pvcm, and the DDA's and the comparator's bias
diodes) lagged vdd at 100 kHz by 5 to 7 mV/V. Each PMOS copy turned that lag into a current,
multiplied by its mirror ratio (15.5 for XMvcmout). XMvcmout's own drain-to-well charge (about
0.2 pF at 62u x 8u) added a direct path from vdd to vcm_out. vcm_out then carried 34 mV/V at
100 kHz, and the DDA output, which follows vcm_out only to about 10 kHz, did not. With vcm_out
held clean, the DDA alone still left 40.4 dB at ff_hot, through the lag of its bias diode.

Fix: iref now enters through a stacked NMOS diode that biases cascodes on the DDA, comparator and
vcm mirror outputs. The vcm devices are 2 um long, the vcm leg carries 500 nA (ratio 7.8), and
vcm_out has 20.6 pF. More capacitance alone was not enough, because it left the DDA's own part in
place.

| Corner | Before (bias with DDA and comparator) | After (same deck) | After (psrr bench) |
|---|---|---|---|
| tt | 32.2 dB | 43.8 dB | 43.7 dB |
| ss_cold | 31.8 dB | 43.5 dB | 43.4 dB |
| ff_hot | 32.8 dB | 44.1 dB | 44.0 dB |

## Supply detector in its own well

The first supply detector of the power-on pulse had the body of its second PMOS drop on its own
source (a well of its own). The bias bench was fine at every corner, but the whole channel's
pseudo-transient operating point at ss_cold then ended in NaN ("timestep too small"), in the psrr
bench and in a reduced deck. Without the detector, or with that body on vdd, the same decks
converged. The body is now on vdd, and the PMOS devices are 4 um wide to keep the trip near
2.4 V (2.1 V at ff_hot, 2.7 V at ss_cold) despite the body effect. The cause inside the solver was
not traced further.

## Comparator state at threshold code 0

One always-on threshold unit lifts the upper trip to 0.75 mV at code 0, but the lower trip is then
about -0.8 mV, and the DDA output rests within 0.1 mV of vcm_out. Both comparator states are
therefore stable at code 0, and the pseudo-transient operating point still picks the high one at
tt and ff_hot. A unique low state needs a fixed offset larger than the hysteresis.
