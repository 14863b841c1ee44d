# Model bench's channel deck at the typical supply

## What was seen

In the whole `signoff run signoff/spike_channel.toml` on a clone of commit f4df009, the model bench
chose cutoff code 9 at ff_hot, where the band bench chose code 8. At code 8 the model bench's
channel deck put the band peak at 2.659 kHz, against 2.721 kHz in the band bench, and its centres
at every code sat about one sweep step under the band bench's. At tt the two decks agreed at every
code. model_centre was met at every corner (0.66%, 0.31% and 0.59%), because the model's
parameters and the channel's centre came from the same deck, so the row could not see it.

## Cause

`model/characterise.py` wrote its channel deck as the header of the corner, the netlist, then
copies of the benches' fixture and channel. The fixture's `.param` line gives vdd its typical
3.3 V, and ngspice keeps the last definition of a parameter, so the channel ran at 3.3 V at
ss_cold and ff_hot, with the corner's models and temperature. The decks that `signoff` runs state
the corner's vdd again after the fixture, and the model bench's block deck has no fixture, so
both were at the corner's supply.

## Fix

The model bench states `.param vdd` from `SIGNOFF_VDD` after the netlist lines of each deck, the
channel deck prints `supply_v`, the voltage at the channel's supply pin at its operating point, and
the bench stops without figures when that is more than 1 mV off the corner's supply.
