# Run history

This document keeps the figures of earlier runs and the attempts behind the present design, as
the README recorded them before it was cut down to the current run. Each paragraph names the
commit or working tree that it was run on. The circuit has changed since most of them (the
parallel units were merged and the preamplifier was redrawn with fewer fingers), so a figure here
describes the commit that it names, and the README and `doc/datasheet.md` give the current one.

## Trim search on transistors

The trim_search bench runs the datasheet's trim procedure on the part: no spikes, ripple and
noise as in detect, 20 ms at each threshold code from that code's operating point, then ten
spikes at the code that the procedure gives. With the earlier rule, the firing code plus 4, it
gave at ff_hot no edge at code 2 (2.29 mV over the DDA output's rest) and 12 at code 1 (1.53 mV),
set code 5 and counted 10 of 10 spikes with 1 false pulse; at tt and ss_cold the search fired
first at code 0 and set code 4, whose records did not finish within the bench's time while 18
simulations shared the machine (`signoff sim` on the working tree of commit 365d0fe).

`make trim-check` with the present rule (the firing code plus 7, code 5 where none fires) ran on
the working tree of the commit that sets it. The population is 40 threshold samples at each
corner (seeds 1 to 20, two samples each), whose trip over the rest at code 15 spreads with a sigma
of 1.93, 1.87 and 1.95 mV at tt, ss_cold and ff_hot. The table gives the trim search's codes and
the record at the trimmed code. To free cores, the runs that the table does not use (seed 2's
nominal part and second sample, seed 9's first sample) were stopped part way. Seed 9's first
sample comes from an earlier call with the same rule, in which the search started from code 8 and
at 3.5 sigma; that call's other runs reached the bench's time-out.

| Corner | Part | Trip over the rest at code 15 | Firing code | Trimmed code | Detected | False pulses |
|---|---|---|---|---|---|---|
| tt | nominal | | 0 | 7 | 10 of 10 | 0 |
| tt | lowest trip, seed 9 sample 2 | 8.237 mV | 8 | 15 | 10 of 10 | 0 |
| tt | highest trip, seed 2 sample 1 | 18.268 mV | none | 5 | 8 of 10 | 0 |
| tt | seed 9 sample 1, fires at no code (1.81 mV at code 0) | | none | 5 | 10 of 10 | 0 |
| ss_cold | nominal | | 0 | 7 | 10 of 10 | 0 |
| ss_cold | lowest trip, seed 9 sample 2 | 9.747 mV | 6 | 13 | stopped at 17.22 ms ('timestep too small') | |
| ss_cold | highest trip, seed 2 sample 1 | 19.264 mV | none | 5 | 8 of 10 | 0 |
| ss_cold | seed 9 sample 1, fires at no code (1.92 mV at code 0) | | none | 5 | 10 of 10 | 0 |
| ff_hot | nominal | | 1 | 8 | 10 of 10 | 0 |
| ff_hot | lowest trip, seed 9 sample 2 | 7.238 mV | 9 | 15 | 10 of 10 | 0 |
| ff_hot | highest trip, seed 2 sample 1 | 17.403 mV | none | 5 | 8 of 10 | 0 |
| ff_hot | seed 9 sample 1 | | 0 | 7 | 10 of 10 | 0 |

The nominal part's trip at its trimmed code lies 6.59, 7.11 and 6.82 mV over the rest, and noise
and ripple reach 1.87, 1.77 and 1.97 mV in its 20 ms records at the firing code. Each record took
about 17 CPU-minutes on this machine. The highest-trip sample lies 5.43, 5.35 and 5.52 mV over its
rest at code 0; at code 5 its trip stands 9.50, 9.75 and 9.28 mV over the rest, within the
noise's reach of the spike's peak. The first trim-check table, on commit 330b5d5, took each firing
code from detect's excursion outside the windows and is replaced by this one.

## Merged units and redrawn preamplifier

The parallel units of the bias, DDA and comparator were merged into kit devices with `m`, and the
preamplifier was redrawn with fewer, wider fingers, which took its extraction from 217 to 71
transistors. Every row at tt before the change comes from `signoff sim` of every bench at tt on a
clone of commit ede5703, and after it from the whole `signoff run` on a clone of commit 9fcdb2b
(schematic blocks with the extracted preamplifier in both):

| Row | Before | After | Unit |
|---|---|---|---|
| preamp_gain_min | 39.981 | 39.972 | dB |
| preamp_gain_max | 40.418 | 40.418 | dB |
| noise | 2.87 | 2.8993 | uVrms |
| noise_stretch | 2.87 | 2.8993 | uVrms |
| psrr | 95.227 | 94.102 | dB |
| psrr_stretch | 95.227 | 94.102 | dB |
| band_centre | 2.7849 | 2.7849 | kHz |
| detect_count | 10 | 10 | spikes |
| detect_false | 0 | 0 | pulses |
| function_count | 5 | 5 | spikes |
| function_false | 0 | 0 | pulses |
| threshold_spread | 14.991 | 13.903 | uV, sigma of 40 samples |
| supply_current | 24.314 | 24.574 | uA |
| stability | 69.111 | 69.111 | deg |
| startup_count | 1 | 1 | spikes |
| startup_false | 0 | 0 | pulses |
| model_centre | 0.7608 | 0.76782 | % |
| stability_por | 69.111 | 69.111 | deg |
| trim_code0 | 0.816 | 0.816 | mV |
| trim_code15 | 13.051 | 13.051 | mV |
| comparator_ripple | 42.766 | 42.759 | dB |
| function_rest | 0.019839 | 0.024734 | mV |
| threshold_hysteresis | 1.5638 | 1.223 | mV, least of 40 samples |
| restart_cycle_count | 1 | 1 | spikes |
| restart_cycle_false | 0 | 0 | pulses |
| restart_dip_count | 1 | 1 | spikes |
| restart_dip_false | 0 | 0 | pulses |
| trim_code0_rest | 0 | 0 | state |
| clamp_level | 106.1 | 105.24 | mV |
| recovery_start_count | 3 | 3 | spikes |
| recovery_start_false | 0 | 0 | pulses |
| recovery_fall_count | 3 | 3 | spikes |
| recovery_fall_false | 0 | 0 | pulses |
| recovery_rise_count | 3 | 3 | spikes |
| recovery_rise_false | 0 | 0 | pulses |
| recovery_large_count | 3 | 3 | spikes |
| recovery_large_false | 0 | 0 | pulses |
| code_step_down_pulses | 0 | 0 | pulses |
| code_step_up_pulses | 0 | 0 | pulses |
| code_step_settle_down | 75.259 | 75.847 | us |
| code_step_settle_up | 75.579 | 75.12 | us |
| soc_start_settled | 0.20903 | 0.20903 | uV |

The rows that moved by more than 0.5%, and why:

| Row at tt | Before | After | Why it moved |
|---|---|---|---|
| noise | 2.870 uVrms | 2.899 uVrms | The redrawn preamplifier; its low corner rose from 29 to 33 Hz with the replica drawn in 50 um fingers. Not traced device by device. |
| psrr | 95.23 dB | 94.10 dB | The redrawn preamplifier's coupling. Not traced. |
| supply_current | 24.31 uA | 24.57 uA | The preamplifier's own current rose by 0.25 uA with the redraw (preamp_layout bench). Not traced. |
| threshold_spread (sigma of 40 samples) | 14.99 uV | 13.90 uV | New mismatch draws, because the merged devices draw once each. Within the sampling error of 40 samples. |
| threshold_hysteresis (least of 40 samples) | 1.56 mV | 1.22 mV | The same new draws; the least sample is an extreme of them. |
| clamp_level | 106.1 mV | 105.2 mV | The redrawn preamplifier. |
| code_step_settle_down, _up | 75.26, 75.58 us | 75.85, 75.12 us | The same. |
| model_centre, function_rest | 0.761%, 0.0198 mV | 0.768%, 0.0247 mV | Figures near zero, moved by 0.007 points and 5 uV. |

The comparator's block bench was cut from about 110 to about 24 s a corner: with the ripple off,
its flat supply pulse no longer sets a breakpoint every 5 us. Its figures before (old bench on
commit ede5703) and after (new bench in the run on 9fcdb2b, with the merged comparator), as
before / after; both ran every start settled (`settled_runs` 5) and counted 2 ripple edges:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip_up_code0_mv | 0.122 / 0.120 | 0.147 / 0.165 | 0.098 / 0.090 |
| trip_up_code8_mv | 6.519 / 6.516 | 7.148 / 7.134 | 5.888 / 5.889 |
| trip_up_code15_mv | 12.072 / 12.103 | 13.262 / 13.265 | 10.960 / 10.966 |
| hyst_code8_mv | 2.041 / 2.023 | 2.252 / 2.245 | 1.807 / 1.796 |
| delay_us | 5.563 / 5.572 | 6.243 / 6.244 | 4.903 / 4.912 |

The first whole run after the change, on a clone of commit df87d0b, stopped the recovery bench's
power-up at tt on a NaN (see the failure note on it), and 5 fF of wiring on the comparator's
inverter nodes was added before the run on 9fcdb2b. Merging alone left the function bench's
figures at tt as they were (DDA peak 11.163 mV, rest -0.0848 mV, `signoff sim` on the working tree
of commit 90d44cd).

## Results before the merged units

The figures below come from one whole `signoff run signoff/spike_channel.toml` on a clone of
commit c2c412d, made on 2026-12-24 outside the shared folder, so the lock was not compared there.
It took 32 minutes (1770 s for the rows, 170 CPU-minutes on 8 cores), and its verdict was
SIGNOFF PASS: every row met at every corner, the real-number model's agreement row included, and
both planted circuit faults caught. The preamplifier is the extracted layout in every channel
bench, and the other blocks are schematics with estimated wire loads. The open items of
`signoff/pending` are parts of the specification that the sign-off's rows do not judge (CI's
time, the crossings of the corners, the transient stops and the comparator block bench's
operating point).

`doc/datasheet.md` gives every row at tt, ss_cold and ff_hot with its limit, margin and source,
the curves, and the model's figures and records, all written by `make datasheet` from that run.
The main rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Preamplifier gain, lowest and highest from 300 Hz to 5 kHz (extracted) | 39 to 41 dB | 39.93 to 40.37 dB | 39.94 to 40.33 dB | 39.92 to 40.42 dB |
| Input-referred noise, 300 Hz to 5 kHz (extracted) | at most 8 uVrms (stretch 5) | 2.87 uVrms | 2.72 uVrms | 3.13 uVrms |
| Supply rejection at 1 kHz, input-referred (extracted) | at least 50 dB (stretch 60) | 94.5 dB | 94.3 dB | 93.6 dB |
| Spike-band centre at the chosen code | 2.2 to 3.3 kHz | 2.78 kHz at code 8 | 2.78 kHz at code 8 | 2.72 kHz at code 8 |
| Spikes detected with supply ripple and noise | 10 of 10, no false pulse | 10 of 10, 0 false | 10 of 10, 0 false | 10 of 10, 0 false |
| Threshold spread, 40 samples at code 15 | sigma at most 20 uV | 13.40 uV; hysteresis 1.07 to 1.90 mV | | |
| Supply current | at most 50 uA | 23.9 uA | | |
| Lowest phase margin (loops on the blocks' schematic cores) | at least 45 deg | 69.1 deg | 67.2 deg | 68.2 deg |
| Model band centre against the transistors (model) | at most 5% | 0.66% | 1.85% | 0.98% |

The output clamp and the recovery rows came after that run. Their figures below are from `signoff
sim` runs, one bench at a time, on copies of the working tree of the commit that added the clamp
(the commit after 1df8f16), with the extracted preamplifier:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Spikes from 100 ms after a power-up with a 176 pF reference electrode | 3 of 3, no false pulse | 3 of 3, 0 false | 3 of 3, 0 false | 3 of 3, 0 false |
| Spikes from 5 ms after a 10 mV fall, then after a 10 mV rise of the recording electrode | 3 of 3 each, no false pulse | 3, 3; 0 false | 3, 3; 0 false | 3, 3; 0 false |
| Spikes from 100 ms after a power-up with a 1.6 nF, 10 Mohm reference electrode | 3 of 3, no false pulse | 3 of 3, 0 false | 3 of 3, 0 false | 3 of 3, 0 false |
| pre_out above vcm_pre 0.5 ms after a 10 mV fall (clamp) | at most 200 mV | 106.1 mV | 125.4 mV | 89.5 mV |
| Preamplifier gain, lowest and highest from 300 Hz to 5 kHz | 39 to 41 dB | 39.98 to 40.42 dB | 39.99 to 40.38 dB | 39.85 to 40.48 dB |
| Input-referred noise, 300 Hz to 5 kHz | at most 8 uVrms (stretch 5) | 2.87 uVrms | 2.72 uVrms | 3.21 uVrms |
| Supply rejection at 1 kHz | at least 50 dB | 95.2 dB | 95.0 dB | 93.8 dB |
| Supply current | at most 50 uA | 24.3 uA | 24.2 uA | 24.4 uA |

The preamplifier's low corner is 29, 25 and 64 Hz (tt, ss_cold, ff_hot); at ff_hot it was about 25 Hz
before the clamp, whose leakage at 70 C raises it (see the failure note on clamp leakage). The
clamp, its diode and the window pair give 0.17% of the preamplifier's noise power at tt (`.noise`
device by device on the same circuit). With the 1.6 nF electrode, pre_out was held 114 to 127 mV
above vcm_pre from 3 to 5 ms, and before the first counted spike it stood 41.5, 85.7 and -9.5 mV
from vcm_pre, with the DDA output -0.70, -0.44 and -0.07 mV from vcm_out. 5 ms after the fall the DDA
output was -0.89, -0.33 and -1.82 mV from vcm_out, and 5 ms after the rise -1.77, -1.50 and
-2.05 mV, while pre_out relaxed from the clamp's edge; spikes were still all detected. The recovery
bench took 571, 586 and 570 CPU-seconds and the 1.6 nF bench 331, 325 and 325, with six benches
sharing 8 cores; the clamp bench took about 22 seconds a corner.

Three benches changed their step control with the clamp, and were run before and after on the same
circuit (copies of the working tree with an earlier clamp, `signoff sim` and a whole `signoff run`).
The detect record at reltol=1e-3 instead of 1e-4 took 131,000 time points instead of 174,000 and
gave the same counts (10 of 10, no false pulse), the DDA noise 0.619, 0.616 and 0.618 mVrms against
0.621, 0.618 and 0.619, and the margin outside the windows 2.762, 3.378 and 2.034 mV against 2.760,
3.374 and 2.032 (tt, ss_cold, ff_hot). On the final circuit, in `.ci/run` on a clean clone of the clamp's
first commit (1822301, a commit that was not kept), the same record at 1e-3 stopped at ff_hot at 11.09 ms with 'timestep too small', so detect
is back at 1e-4 and its saving is not taken. With breakpoint windows instead of a 0.5 us limit, the
restart bench took about 26,900 time points instead of 42,300 and startup 13,200 instead of 20,900,
with the same counts, the same power-on ends (3.117, 3.211 and 2.971 ms after the second power-up,
2.167, 2.272 and 2.010 ms after the dip) and the same spike peak at startup (11.05 mV at tt). None
of these transients stopped. Threshold samples 1 to 14 at tt ran through on the circuit with the
earlier clamp (sigma 14.06 uV over those 14, hysteresis from 1.61 mV). On the final clamp, the 1.6 nF
bench at tt with its step held to 0.5 us throughout gave the same counts as with the step grown to
20 us between its breakpoint windows (3 of 3, no false pulse), the same power-on end (2.1221 ms),
pre_out 41.40 against 41.46 mV over vcm_pre and the DDA output -0.6962 against -0.6967 mV from
vcm_out before the first spike, in 247,836 time points and 33 minutes against 37,038 and 6.3
minutes (`signoff sim` of recovery_large on copies of the working tree of the commit that records
it, the fine one with only the transient's step changed).

In the detect records of that run the injected noise was 1.012 times the sized value at every corner, the DDA
output's noise 0.62 mVrms, and the highest DDA output outside the detection windows, averaged over
each 10 us ripple period, lay 2.75, 3.37 and 2.05 mV under the trip at tt, ss_cold and ff_hot. Two
more noise draws at tt, run by hand on commit 6aa2075, also detected 10 of 10 with no false pulse
(see the failure note on detect noise draws).

The power-on pulse ends at 2.12, 2.21 and 1.97 ms at tt, ss_cold and ff_hot (startup bench), and
falls over about 100 us. The trip per code is 0.815 mV at tt, 0.88 mV at ss_cold and 0.756 mV at
ff_hot (trim bench), in the same run. Over the 40 threshold samples of the run on commit 2ee7c24,
with the same circuit and seeds, the trip at code 15 spreads with a sigma of
1.80 mV at the DDA output, so codes 0 and 15 lie 6.53 and 5.71 mV from code 8 at tt against 5.39 mV.
The comparator's block bench on commit 2ee7c24, whose circuit is the same (`signoff sim
signoff/spike_channel.toml comparator`), gives 2.02 mV of hysteresis at the DDA output at code 8 and 5.6 us of delay for an
8 mV step at tt (1.81 mV and 4.9 us at ff_hot, 2.24 mV and 6.2 us at ss_cold). The comparator and
DDA block benches now start from generated nodesets with ngspice's fallback switched off, check
that the start holds still, and print `settled_runs` and `start_shift_uv` (see the failure note
on block bench starts in samples). Run by `signoff sim` at tt, ss_cold and ff_hot with mismatch
(seed 7, four samples of the comparator bench and six of the DDA bench) and at the six crossings,
on the working tree of the commit that adds their generated nodesets, every run settled: all five
comparator runs each time, with the start moving by at most 0.12 uV, and the DDA bench's start
moving by at most 0.45 uV. The preamplifier alone, extracted, gives 39.84 to 39.89 dB at its
lowest from 300 Hz to 5 kHz and 1.43 fF across Cf (`signoff run signoff/preamp.toml` on a copy of
the tree of commit 2ee7c24, SIGNOFF PASS, DRC clean, LVS matched).

The starts, the code step and the threshold search were then reworked, and run by `signoff sim`,
one bench at a time, on the working tree of the commit that adds them (schematic blocks with the
extracted preamplifier):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup under `xsoc.xchannel`, no nodesets: spike detected, false pulses, power-on end | 1 of 1, 0, 2.122 ms | 1 of 1, 0, 2.212 ms | 1 of 1, 0, 1.974 ms |
| soc_start: electrode off its level at the operating point | 0.209 uV | 0.209 uV | 0.209 uV |
| code_step: pulses after 8 to 5 and after 5 to 8 | 0, 0 | 0, 0 | 0, 0 |
| code_step: settling after 8 to 5 and after 5 to 8 | 75.4, 75.7 us | 78.7, 81.8 us | 72.9, 71.7 us |
| function: spikes detected, false pulses, DDA peak | 5 of 5, 0, 11.16 mV | | |
| detect: spikes detected, false pulses, highest excursion outside the windows under the trip | | 10 of 10, 0, 3.349 mV | 10 of 10, 0, 1.906 mV |

soc_start also settled in two mismatch samples at ss_cold (seed 3) and, from a file written with
`AT=ss,3.15,-20,wcs`, at ss 3.15 V -20 C. The new threshold search gave the same input_uv (61 to
108 uV) and hysteresis in each of six samples at tt (seed 1) as the bisection it replaces, in 2 to
4 transients a sample instead of 7. Run side by side on 8 cores, the six samples ended about 25 to
45 s after their start against about 65 to 85 s for the bisection.

`make trim-check` ran on the working tree of commit 330b5d5 (`tools/trim_check.py --seeds 20` at each corner,
with each corner's excursion from the detect runs above): the threshold bench on 40 samples
(seeds 1 to 20, two samples each), and the detect record with ripple and noise on the samples with
the lowest and the highest trip, each at the code that the trim procedure gives it. Every trimmed
sample detected 10 of 10 spikes with no false pulse:

| Corner | Sample (option seed) | Trip over the rest at code 15 | Firing code | Trimmed code | Detected, false pulses | Excursion outside the windows under the trip |
|---|---|---|---|---|---|---|
| ss_cold | lowest trip (170002) | 10.172 mV | 8 | 12 | 10 of 10, 0 | 4.183 mV |
| ss_cold | highest trip (90002) | 19.919 mV | none | 3 | 10 of 10, 0 | 2.162 mV |
| ff_hot | lowest trip (170002) | 7.811 mV | 11 | 15 | 10 of 10, 0 | 4.461 mV |
| ff_hot | highest trip (90002) | 17.690 mV | none | 3 | 10 of 10, 0 | 1.322 mV |

The highest-trip sample fires at no code, so it is set to code 3, and at ff_hot its margin under
the trip is the smallest of the four. `signoff sim` runs each seed's two samples and the nominal
part at the sample's code, so the four records took twelve detect runs; with twelve runs sharing 8
cores the trim check took about an hour of wall time.

The crossings of the corners are recorded in `doc/crossings.md`, written by
`tools/crossings_doc.py` from `JOBS=4 make crossings` on the working tree of the commit that adds
the new nodesets: all 36 runs (six benches at six crossings) met their rows or printed their
figures, and none fell back on ngspice's pseudo-transient.


## CI time before the merged units

`.ci/run` on a clean clone of commit 8afd76f with an empty HOME took 28 minutes on 8 cores and
177.7 CPU-minutes of user time, which it prints itself, and both configurations ended `SIGNOFF
PASS` (on commit 6ebe8e8, with the same benches in CI, 30 minutes and 191.9 CPU-minutes). Each
bench's share below, from the run on 8afd76f, is the sum over its runs of the time from its deck to
its last output file in that run's folders; every run is one ngspice thread, so it stands for CPU
time:

| Bench | Runs | Minutes |
|---|---|---|
| detect | 3 | 76.0 |
| recovery | 3 | 24.2 |
| threshold | 40 | 22.6 |
| recovery_large | 3 | 13.2 |
| restart | 3 | 10.5 |
| trim | 3 | 6.8 |
| startup | 3 | 6.1 |
| planted faults (function twice, clamp three times) | 5 | 4.8 |
| model | 3 | 4.5 |
| function | 1 | 2.9 |
| code_step | 3 | 1.8 |
| band | 3 | 1.5 |
| clamp, stability, supply, psrr, preamp_noise, preamp_ac, soc_start | 19 | 2.3 |

The detect record holds 20 ms of 5 ns supply edges every 5 us at reltol=1e-4, and is the largest
share of CI's time; what was tried to shorten it is in `signoff/pending` under `ci_time`. On two
cores CI would take about 90 minutes (an estimate from the CPU time).

The model's long records, the datasheet, the crossings and the trim check are outside CI:

```
make model-records CORNER=tt          # likewise ss_cold and ff_hot, about 4 minutes each
