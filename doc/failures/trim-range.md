# Trim range short of three sigma at code 15

## What was seen

Codes 0 and 15 must bracket the nominal trip at code 8 plus and minus three times the trip spread
at the DDA output. The 40 threshold samples at tt gave a sigma of 1.80 mV there, so 5.40 mV either
side. With a 37.5 kohm threshold resistor the trim run at tt gave 0.763, 6.87 and 12.21 mV at codes
0, 8 and 15, so code 15 fell 0.06 mV short of 12.27 mV.

## Cause

Seven code steps of 0.763 mV span 5.34 mV above code 8, against the 5.40 mV needed. The spread comes
from the comparator's and the DDA's offsets and does not scale with the step, so only a larger step
closes the gap, and code 0 must stay at or under 1.0 mV.

## Fix

The threshold resistor is 155 um long (40 kohm), so each 20 nA unit gives about 0.8 mV and the
hysteresis grows in proportion. The whole `signoff run signoff/spike_channel.toml` on commit 2ee7c24's
circuit (schematic blocks, extracted preamplifier) gives these trips from the trim bench:

| Corner | Code 0 | Code 8 | Code 15 | Code 0 rest |
|---|---|---|---|---|
| tt | 0.815 mV | 7.342 mV | 13.051 mV | low |
| ss_cold | 0.880 mV | 7.923 mV | 14.085 mV | low |
| ff_hot | 0.756 mV | 6.802 mV | 12.091 mV | low |

The 40 threshold samples of the same run give a sigma of 1.795 mV at the DDA output, so 5.39 mV
either side. At tt code 15 lies 5.71 mV above code 8 and code 0 lies 6.53 mV below it. The spread
was sampled at tt only. At ff_hot the step is smaller, and code 15 lies 5.29 mV above code 8.
