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
had stopped before, ran through at every corner. Both tt stops fall inside the power-on pulse's
fall, which now takes about 100 us (see the note on the output resting high at code 0), so the
preamp's reset switches open slowly there. Whether the preamp's follower, with a switch resistance
of tens of kilohms in its loop, rings during that release has not been simulated yet. The rows
voided by these stops are listed in `signoff/pending`.
