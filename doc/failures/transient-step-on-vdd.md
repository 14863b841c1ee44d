# Transients stop on the supply node

## What was seen

Channel transients stopped with 'timestep too small, trouble with node vdd': 13 of 40 threshold
samples at tt, the detect record at ss_cold (3.2 ms and, in an earlier run, 19.2 ms), and the
restart bench at tt 25 us after the dip. Every stop came while the comparator switched. The step
then fell from 1 us to about 1e-18 s. The node named is the supply, which every block shares, so
the name locates nothing.

## Diagnosis

Probes on the schematic blocks with the extracted preamplifier (threshold sample 10, 94 uV, and the
restart bench at tt) showed the last accepted points with the first stage's output (`first`)
rising by 0.1 V per 1 us step and then swinging about 1 V within a few points, with the steering
node following it. Started again from that last state (its node voltages as `.ic`, a fresh operating
point), the same transient ran through the switching with 1 ns or 1 us steps. So it is the step
history into the edge, and not the state, that Newton's method cannot leave. Why no smaller step
recovers was not traced inside ngspice.

The stops are chaotic: any small change of the netlist moves them. A set of the 13 failing
threshold transients, each run alone (14 s each), gave these counts of stops:

| Change | Stops |
|---|---|
| None | 13 of 13 |
| csup 101 pF instead of 100 pF (control) | 2 of 13 |
| `.options vntol=1e-5` (full bench) | 4 of the first 10 samples |
| `.options trtol=1` (full bench) | 1 of 16 samples |
| Step limit 0.5 us (full bench) | 1 of 24 samples |
| `.options chgtol=1e-16` (full bench) | 13 of 40 samples |
| 30 fF from `first` to vss, csup 99 pF and 102 pF | 2 of 26 |
| 100 fF from `first` to vss, csup 99, 100, 101 and 102 pF | 0 of 52 |

`itl4=100` and `method=trap` did not help. The restart bench had already stopped with a 0.5 us
step limit.

With the 100 fF in place, a full sign-off run still stopped twice, both times during a power-up
(trim at ss_cold at 0.257 ms, restart at ff_hot 0.11 ms after the second power-up), with the first
stage's output rising 1 V within a few steps into its tail (2.17 V against 2.31 V). The trim
power-up at ss_cold, run 30 times with csup from 90 to 119 pF, stopped 3 times. With a clamp that
holds the first stage's output one NMOS Vt above the mirror's diode node it stopped 0 times of 30,
and with 50 fF on the steering node (not adopted) also 0 of 30.

## Fix

The comparator's first stage has 100 fF of cap_cmim on its output, so its edge is a few
microseconds long, which the step control follows. A diode-connected NMOS from that output to the
mirror's diode node clamps its swing at about 1.73 V (ss_cold, against a tail at 2.6 V), so it
never runs into the input pair's tail. The pole near 16 kHz adds a few microseconds of
delay against a 0.25 ms spike lobe. The benches keep their options (`method=gear reltol=1e-4`)
and step limits (1 us for detect and threshold, 0.5 us for the others).

## Still open

With the capacitor and the clamp, the runs of every bench on commit 0f45ded still stopped three
times: threshold sample 36 at 0.396 ms (one of its seven bisection transients), and the power-up
at tt in the startup bench at 2.094 ms and in the trim bench at 2.099 ms. The restart bench, which
had stopped before, ran through at every corner. The rows voided by these stops are listed in
`signoff/pending`.

Both tt stops fall inside the power-on pulse's fall, which now takes about 100 us (see the note on
the output resting high at code 0), so the preamplifier's reset switches open slowly there. The
preamplifier's loop was therefore measured with the switch gate held at fixed voltages between 0 V
and vdd (the stability bench's loop probe, tt, schematic core). The phase margin is 87 deg with the
switch off and 69 deg with it on, and dips to 18 deg at a gate voltage of 2.29 V (unity-gain
frequency 260 kHz), where the switch's resistance and the 10 pF input capacitance put a lag
network near the loop's crossover. The margin is under 45 deg for gate voltages from about 2.17 V
to 2.44 V, which the por fall crosses in about 11 us. The loop stays stable at every gate voltage
that was tried, so the release rings but does not oscillate. This dip is not a row of the
specification and is left as it is.

The startup stop at tt was probed with all nodes saved (`signoff sim` deck run by hand, 2.1 ms). In
its last accepted points the power-on pulse is at 2.34 V and the DDA output, which rose above the
trip during the power-up, falls through the lower trip at 3 mV per 1 us. The comparator releases
there: its first stage falls from 1.42 V to 0.80 V and the steering node from 0.74 V to 0.24 V within
the last few points. So this stop, like the earlier ones, is a comparator edge, and the power-on
release only sets when it comes. Started again from the last accepted state (with the supply
ramp switched off, as the state is already powered), the transient ran through.

The same power-up at tt, run to 2.4 ms 30 times with csup from 90 to 119 pF, stopped once (at
100 pF, the bench's own netlist). With 100 fF of cap_cmim on the second stage's output (`gain`) it
stopped 0 times of 30. With 50 fF on the steering node it stopped once in 30 (at 95 pF). One stop in 30 is too
rare for 30 runs to tell a change from chance, so neither capacitor was adopted then. No faster
bench that reproduces the stops was found.

With the threshold resistor lengthened to 40 kohm (commit 1072b1d), `signoff sim` ran startup and
trim through at all three corners, and a whole `signoff run` on that circuit ran all 40 threshold
samples through, but the restart bench stopped at ss_cold at 1.095 ms, while the supply ramped
back up after its cut. Probed the same way, its last points show the comparator releasing once
more: `first` falls from 1.52 V to 0.93 V, `steer` from 0.75 V to 0.27 V, and the second stage's
output (`gain`) has just begun to rise (0.008 V to 0.036 V) when the step collapses. In the startup
probe at tt the stop also came as `gain` began to rise (0.011 V to 0.069 V). Once XMG turns off,
`gain` is pulled up by 1 uA into only the first inverter's gate, about 0.2 V/ns, and the three
inverters follow within nanoseconds. The second stage's output therefore now carries 100 fF of
cap_cmim as well, which limits it to about 10 V/us. It adds about 0.15 us of delay. This is the
fourth change against the stops, and the runs on it are given below.

A whole `signoff run signoff/spike_channel.toml` on commit 2ee7c24's circuit (a copy of its tree,
schematic blocks with the extracted preamplifier) ran every transient through: startup, trim and
restart at all three corners, the three 20 ms detect records, function, and the 40 threshold
samples with seven bisection transients each. Because no cause inside ngspice was found, this shows
only that these netlists pass, and the item stays in `signoff/pending`.
