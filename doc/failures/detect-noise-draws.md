# Detect record stopped with other noise draws

## What was seen

At the second review, the detect record at tt with supply ripple and injected noise stopped with
'timestep too small, trouble with node vdd' in two of three noise draws, as the spike pin fell.
signoff runs every deck with `seed=1`, so CI sees one draw per corner only.

## Runs

The deck that `signoff sim signoff/spike_channel.toml detect --corner tt` writes for commit 6aa2075
was run by hand with ngspice, changing only the seed. ngspice's `setseed` in the control block did
not change the draw of the `trrandom` source (a small deck gave the same samples with setseeds 1, 3
and 5), so the seed was set in the deck's `.option seed` line instead.

| Seed | Detected | False pulses | Injected noise | DDA noise | Highest average outside the windows | Margin to the trip |
|---|---|---|---|---|---|---|
| 2 | 10 of 10 | 0 | 10.39 uVrms (0.997 of the sized value) | 0.645 mVrms | 4.47 mV | 2.40 mV |
| 3 | 10 of 10 | 0 | 10.50 uVrms (1.007 of the sized value) | 0.646 mVrms | 4.27 mV | 2.59 mV |

Both records ran the full 20 ms with no stop, in about 40 CPU-minutes each, on the schematic blocks
with the extracted preamplifier. The counts are `measure/count_spikes.py` on each run's
`spike_wave.txt` (`--vdd 3.3 --spikes 10 --end 20m`). The trip was 6.87 mV above vcm_out.

## Fix

The stops of the earlier draws came from the comparator's edges, as in the note on transients that
stop on the supply node, and the same changes to the comparator apply. These draws were run before
the threshold resistor and the second stage's capacitor changed, and have not been repeated since.
