# Trimmed threshold under the spike's second lobe

## What was seen

A part trimmed by the datasheet's procedure (the firing code plus 4) gave false pulses at ff_hot.
The trim_search bench, with ripple and the injected noise on and no spikes, counted no edge in
20 ms at code 2 (trip 2.29 mV over the DDA output's rest) and 12 at code 1 (1.53 mV), so the
procedure set code 5 (4.55 mV). Ten spikes at code 5 gave 10 detections and 1 false pulse. At tt
and ss_cold the search fired first at code 0 and set code 4 (`signoff sim` of trim_search on the
working tree of commit 365d0fe, schematic blocks with the extracted preamplifier).

## Cause

The benches' spike, a trough of 80 uV over 0.25 ms followed by 32 uV over 0.6 ms, gives a main
peak of 11.0 to 11.3 mV at the DDA output and, 0.88 ms after its start, a second positive lobe of
3.34 to 3.42 mV at the three corners (noise-free records at threshold code 15, the datasheet's run). The four codes of
margin had been sized against detect's highest 10 us average outside the spikes' 0.6 ms windows,
4.6 to 4.9 mV, but those averages hold the second lobes with noise on them. With no spikes, as the
part is trimmed, noise and ripple reach only 1.7 to 2.0 mV over the rest in 20 ms, so a nominal
part fired about three codes lower than planned and landed about 1 mV over the second lobe, which
the noise then crossed.

## Fix

The part is set to the firing code plus 7, at most 15, which puts the trip about 5 mV over the
noise's reach, between the second lobe and the peak with about that reach to spare on each
side. A part that fires at no code has its trip at code 0 somewhere over that reach, and the
procedure cannot see where, so it is set to code 5, which serves the widest span of such parts.
The trim_search rows hold the nominal part at every corner, and `make trim-check` runs the search
on the highest- and lowest-trip samples of 40.

With this rule the nominal part detected 10 of 10 with no false pulse at codes 7, 7 and 8 at tt,
ss_cold and ff_hot, and so did the lowest-trip sample of 40 at tt and ff_hot (`make trim-check` on
the working tree of the commit that sets the rule). The highest-trip sample lies 5.4 to 5.5 mV
over its rest already at code 0, about +2.4 sigma, fires at no code and detected 8 of 10 at code 5
at each corner: its trip lands within the noise's reach of the peak. A lower code for parts that
fire at no code would serve it but would put the parts just over the noise's reach on the second
lobe, and only a much longer count at code 0 could tell the two apart. That residue stays open in
`signoff/pending` under `trim_coverage`.
