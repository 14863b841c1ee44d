# spike_channel

spike_channel is the spike-detection channel of a wearable neural-recording SoC on IHP SG13G2.
It takes one electrode pair and gives one clean digital pulse for each extracellular spike of
80 uV, while a microcontroller and a radio switch on the same 3.0 to 3.6 V supply. A
capacitive-feedback preamplifier gives 40 dB. Two first-order gm-C low-pass sections follow it
in parallel, with cutoffs of 1.68 kHz and 5.33 kHz at code 8 at tt (band bench, CI run on commit
2361a20) against the specification's 1.55 kHz and 4.8 kHz, so their ratio is kept, and a differential difference amplifier (DDA) takes
both sections at its gates and gives 4 times their difference. That difference of low-pass
filters is a band-pass centred near 2.78 kHz, and because it is formed at the DDA's gates, the
high-impedance gm-C outputs see only gate capacitance. A continuous-time comparator with
hysteresis turns the DDA output into the spike pulse.

The whole channel is transistor level on the kit's thick-oxide devices (sg13_hv_nmos,
sg13_hv_pmos), cap_cmim capacitors and rppd resistors, for 0 to 70 C. Every block is a
hand-written SPICE subcircuit in `cells/`.

```
 tissue - electrode - inp -+                   +- lpf slow (1.68 kHz) -+
                           +- preamp (40 dB) --+                       +- dda (x4) - comparator - spike
 tissue - reference - inn -+      |            +- lpf fast (5.33 kHz) -+      |            |
                                  | vcm_pre, por     |         |              | vcm_out    | ith
 iref - bias: mirrors, vcm_pre, vcm_out, power-on pulse, scalers cs[3:0] and cf[3:0], threshold th[3:0]
```

## Results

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

## Getting started

The project needs `signoff`, the sign-off command of this design environment (`signoff help`),
ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3 with pytest, Icarus
Verilog (`iverilog -g2012`, for the real-number model), and a Python with the `klayout` module for
the layout (`$PYTHON_EXE`; `.ci/run` installs Icarus Verilog from Debian and the `klayout` package
from PyPI where they are missing). Only a run whose last line is `SIGNOFF PASS` is signed
off. A run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`, which means
that the channel is not yet signed off.

Run the main job, the channel detecting five spikes at the typical corner:

```
make layout
make function
```

Run the tests of the project's own measurement code:

```
make test
```

The whole sign-off over every corner and mismatch sample is `make signoff` after `make layout`
(see CI's time below). One bench at one corner is `make sim BENCH=detect CORNER=ff_hot`.
`signoff run signoff/preamp.toml` signs off the drawn preamplifier on its own. CI runs `.ci/run`,
which installs pytest, runs `make test`, draws the preamplifier and then runs `signoff run` on
every configuration in `signoff/`.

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
make datasheet RUN=build/signoff/spike_channel RUN_NAME="..." RECORDS_NAME="..."
JOBS=4 make crossings                 # then tools/crossings_doc.py writes doc/crossings.md
make trim-check RUN=build/signoff/spike_channel
```

`make datasheet` draws `doc/plots/` and rewrites the generated tables of `doc/datasheet.md` from
a whole sign-off run and the records, with the names of the runs that made them; it installs
matplotlib into `build/venv`.

After any change of a circuit, regenerate the benches' starting points with `make nodesets` and
commit the `benches/nodesets*.spice` files with the change: the channel's, the stability bench's,
the SoC bench's and those of the dda and comparator block benches. `tools/make_nodesets.py` writes
all five, and says so in their first line.

## Simulating the channel in an SoC

An SoC team simulates the channel under its own instance name and at its own corners, where the
benches' nodesets file, written for the instance `xdut`, does not apply. Two starts work, and CI
runs a bench for each, with the channel held as `xsoc.xchannel` inside a front-end subcircuit
(`benches/soc.spice`):

- **Power-up from 0 V.** A transient that ramps vdd and iref from 0 V needs no nodesets: at 0 V the
  operating point is trivial, and the channel powers up by itself. Spikes are valid from the
  start-up time, 100 ms after the supply rises (about 3 ms with two equal electrodes). The startup
  bench runs this way under `xsoc.xchannel` with no nodesets at every corner (rows `startup_*`).
- **Nodesets for the instance.** For a run that starts from an operating point (AC, `.noise`, a
  transient from rest), write nodesets for the instance path:

  ```
  make nodesets INSTANCE=xtop.xafe.xch0 PINS="iref=afe_iref" OUT=ch0_nodesets.spice
  make nodesets INSTANCE=xtop.xafe.xch0 PINS="iref=afe_iref" AT=ss,3.15,-20,wcs OUT=ch0_ss.spice
  ```

  Without `AT` the file is the benches' fit, renamed: each node follows the parameter `vdd`, the
  process and the passives (it reads the kit's corner or mismatch sections, `mos_*` and `res_*`,
  not the `_stat` ones, which set no corner parameters), at the codes `TCODE` and `CCODE` (8 by
  default). Its temperature term is left out, so it is written for 0 to 70 C. With
  `AT=process,vdd,temp,passives` the channel is settled by Newton's method at that corner and the
  file holds plain numbers. Map iref with `PINS`: from a file written without it, Newton's method failed
  at ss_cold, nominal and in four mismatch samples, and soc_start stopped without a figure
  (`signoff sim` of soc_start on a copy of the working tree of the commit that adds this section);
  with iref mapped, the same runs settled with the electrode 0.21 uV from its level. The electrode pins may be mapped too
  (`inp=`, `inn=`). A file written for the drawn preamplifier (the default) names its nets as
  extraction does; add `SCHEMATIC=1` for a netlist with the schematic preamplifier. The soc_start
  bench finds its operating point this way from `benches/nodesets/soc.spice` (written for
  `xsoc.xchannel` with iref mapped) and stops without a figure if ngspice falls back or the
  electrode sits over 1 uV off its level (row `soc_start_settled`).

Whichever start, check that the recording electrode sits at its DC level at the operating point:
a state from ngspice's pseudo-transient leaves it off by hundreds of microvolts, and the channel
then needs the electrodes' 17 ms to settle.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V. vss is the substrate. |
| inp | analog in | Recording electrode. A negative-going spike gives a positive pulse at the DDA output. |
| inn | analog in | Reference electrode. |
| iref | analog in | 1 uA reference current into the pin, from a source at vdd. The pin rests about two NMOS Vgs above vss. |
| cs3..cs0, cf3..cf0 | static digital | Cutoff codes of the slow and fast sections. Each section's tail is (8 + code)/16 of its nominal current (15.7 nA slow, 52 nA fast at code 8). Nominal code 8. Both take the same code. |
| th3..th0 | static digital | Threshold code. The upper trip is (th + 1) x 0.8 mV above vcm_out at the DDA output (one 20 nA unit is always on), and the lower trip is about 1.6 mV below the upper one. Nominal code 8. |
| spike | digital out | High while the DDA output is above the trip. Valid from the start-up time, 100 ms after the supply rises (recovery benches); about 3 ms with two equal electrodes (startup bench). |

## Trim procedure

The threshold code is the channel's trim. Before trim the trip at the DDA output spreads with a
sigma of 1.80 mV (40 threshold samples at code 15, run on commit 2ee7c24), while an 80 uV spike
peaks about 11.2 mV over the DDA output's rest (function bench at tt, schematic blocks with the
extracted preamplifier, `signoff sim` on the working tree of the commit that adds this section),
so the SoC sets the code for each part. It trims with the electrodes in place and no spikes at
them (in saline at test, or before implant), and with its microcontroller and radio running as
they will while recording, so that the supply ripple is the one the channel will meet:

1. Wait for the start-up time, 100 ms after the supply rises.
2. Set the threshold code to 15.
3. After each change of the code, ignore the spike pin for 100 us, then count its rising edges
   for 20 ms.
4. If no edge came, lower the code by one and go back to step 3. Stop at the first code that
   gives an edge: the firing code. If code 0 gives none, the firing code is -1.
5. Set the code to the firing code plus 4, at most 15, and wait 100 us before recording.

The whole search takes at most 16 steps of 20.1 ms, about 0.32 s. The 100 us wait comes from the
code_step bench: after the code steps from 8 to 5 and back, with no spike and a clean supply, the
DDA output settles to 0.1 mV of its rest within 75.4, 78.7 and 72.9 us, and back from 5 to 8
within 75.7, 81.8 and 71.7 us, at tt, ss_cold and ff_hot (rows `code_step_settle_*`, at most
100 us), with no pulse (rows `code_step_*_pulses`). Each threshold unit returns its 20 nA through
the threshold resistor into vcm_out, so vcm_out moves with the code and the DDA output follows it
late: after the step from 8 to 5 the DDA output stood up to 0.98 mV (tt), 0.66 mV (ss_cold) and
1.29 mV (ff_hot) over the new trip for a few microseconds, too briefly for the comparator, but a
part with offset may give a pulse there. The procedure ignores the pin for that time. (code_step
runs by `signoff sim` on the working tree of the commit that adds this section, schematic blocks
with the extracted preamplifier.)

The firing code is the highest code whose trip lies under what the noise and the ripple reach in
20 ms: in the detect records the DDA output's highest 10 us average outside the spikes' windows
lay 4.65 and 4.90 mV over its rest at ss_cold and ff_hot (detect runs under Results), and about
4.6 mV at tt (the trip at code 8 less the margin printed, whole run on a clone of commit c2c412d).
Four codes more put the trip 3 to 4 codes, 2.4 to 3.3 mV at tt, over that level, and still about 3.3 mV under
an 80 uV spike's peak. At tt a nominal part fires at code 4 and is set to code 8. By the same
arithmetic (not a simulation), the procedure gives that placing for a part whose trip above its
rest at code 15 lies from about 7.9 to 16.8 mV against 13.0 mV nominal, -2.8 to +2.1 sigma; from
16.8 to about 19.6 mV it sets code 3, with the trip still 7.0 to 9.8 mV over the rest, and under
7.9 mV the code stays 15 with less than four codes of margin. `make trim-check` runs the detect
record with ripple and noise on the samples with the highest and the lowest trip of a population,
each at the code that this procedure gives it, at ss_cold and ff_hot. In its run, recorded under
Results, all four trimmed samples detected 10 of 10 spikes with no false pulse.

## Blocks

| Block | File | Circuit | vdd current at tt |
|---|---|---|---|
| Preamplifier | `cells/preamp.spice`, drawn by `layout/preamp.py` | Folded-cascode OTA with a PMOS input pair of 288 um2 each, Cin of 100 units and Cf of one 102 fF unit of cap_cmim, one weak-inversion NMOS pseudo-resistor a side (0.3/42 um) whose gate a 16 nA replica holds at about 2e-11 S, fast-settle switches closed by the power-on pulse, and an output clamp: a window pair at 0.25 uA on pre_out and vcm whose excess current over 80% of its tail, at most 50 nA, flows into an NMOS diode, of which a W/L 0.02 mirror sinks a five-hundredth from vp | 12.1 uA |
| Low-pass section | `cells/lpf.spice` | Single-stage OTA with a weak-inversion PMOS pair, in unity feedback into 18.7 pF of cap_cmim. Two instances, 15.7 nA and 52 nA tails at code 8 | 0.03 uA and 0.11 uA |
| Difference stage | `cells/dda.spice` | Two-stage Miller DDA, both tails from one common-centroid mirror, NMOS output device referred to vss, rppd divider R2 = 3 R1 of four 100 kohm units | 3.15 uA |
| Comparator | `cells/comparator.spice` | PMOS input stage with 100 fF and an NMOS clamp on its output, NMOS gain stage with 100 fF on its output, three inverters, threshold resistor of 40 kohm on vcm_out, and 40 nA of hysteresis current steered onto the threshold node by an NMOS pair on the first stage's two outputs | 1.57 uA idle |
| Bias | `cells/bias.spice` | Stacked NMOS diode for iref with cascoded 1 uA mirrors behind an RC filter on their gates, two-step division to 0.98 nA and 3.2 nA units with (8 + code) scalers switched by PMOS, 20 nA threshold units (one always on), vcm_pre and vcm_out (20.6 pF) references, power-on pulse with a supply detector that re-arms it and a current-limited fall of about 100 us | 5.91 uA |
| Top level | `cells/spike_channel.spice` | Wires the blocks, with estimated wire loads | |

The block currents are each block's own vdd current at the operating point at tt, from the
supply bench run by hand on a copy of commit 2361a20 with a 0 V source in each block's supply
line (schematic blocks with the extracted preamplifier). They add up to 22.9 uA. The other 1.0 uA of
the 23.9 uA that the bench's supply source gave there is the reference current into iref, which
the fixture draws from vdd.

The preamplifier's layout is 317.8 x 282.5 um (`make layout`), with the output clamp. Its capacitor array holds 264 cap_cmim units in a
common-centroid pattern inside a ring of dummies, Cf sits on the array's edge with a grounded
shield, the input pair is split into ABBA/BAAB rows with dummies, and the OTA's matched pairs are
interdigitated. `signoff/preamp.toml` checks DRC, LVS and the extracted capacitance, and every
channel bench simulates the extracted preamplifier. `make layout-png` draws `doc/preamp_layout.png`.

![Preamplifier layout](doc/preamp_layout.png)

## Benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners of
`signoff/spike_channel.limits.toml` (tt at 3.3 V and 27 C, ss_cold at 3.0 V and 0 C with
worst-case passives, ff_hot at 3.6 V and 70 C with best-case passives). The whole-channel decks
share `benches/fixture.spice` (supply, reference current, electrode model of 160 pF beside
100 Mohm with a 50 mV offset, spike train, code pins through 1 kohm) and `benches/dut.spice` (the
channel with an hv inverter and 20 fF of wire on the spike pin).

| Bench | Figures | Method |
|---|---|---|
| preamp_ac | gain_min_db, gain_max_db, f_low_hz, f_high_hz | AC from the preamplifier's input pins, loaded by both sections, 300 Hz to 5 kHz |
| preamp_noise | noise_uvrms | `.noise` referred to the tissue source, electrode resistors noiseless, 300 Hz to 5 kHz |
| psrr | psrr_db, psr_cmp_100k_db | AC on vdd and on the tissue at 1 kHz, preamplifier output and comparator input, each referred to the tissue by its own gain; vdd to the comparator input at 100 kHz. The reference current comes from vdd through 100 Mohm and 20 fF, as from an SoC's reference |
| band | centre_khz, code_chosen, cutoff_ratio, dog_peak_gain | AC of the whole channel at every common cutoff code, keeping the centre nearest 2.73 kHz; a code whose analysis fails voids the search |
| detect | detected, false_pulses, noise_in_uvrms, injected_uvrms, dda_noise_mvrms, outside_margin_mv | 20 ms, ten spikes 2 ms apart, 50 mV 100 kHz square ripple with 5 ns edges on vdd, and seeded noise of the channel's own input-referred density from a `.noise` run with the ripple off; no figure if the injected noise is 20% off |
| function | detected, false_pulses, dda_peak_mv, dda_rest_shift_mv | 10 ms, five spikes, clean supply, no added noise |
| threshold | input_uv, hysteresis_mv, dda_gain, lowest_low_code | One mismatch sample per run at threshold code 15; a search of the spike amplitude on a 1 uV grid from 50 to 178 uV with the same sample, which aims at the grid point that the comparator's first stage predicts from a miss and ends with a hit one step over a miss, so it gives a bisection's answer in 2 to 4 transients instead of 7 |
| supply | current_ua | Mean vdd current over 1 ms of an idle transient, with the 1 uA reference current, which the fixture draws from vdd |
| stability | pm_min_deg, pm_pre_por_deg | Loop gain of the preamplifier (power-on pulse low and high), both sections and the DDA, each loop broken at an amplifier gate by a probe source that keeps the DC point |
| startup | detected, false_pulses, por_end_ms | The channel under `xsoc.xchannel` with no nodesets; vdd and iref rise from 0 V in 100 us, one spike at 8 ms, pulses counted from 3 ms to 10 ms; breakpoints every 2 us through the first 4 ms and 1.4 ms from the spike, the step free to 20 us in between |
| soc_start | electrode_uv, dda_rest_mv, trip_mv, pre_out_mv | The channel under `xsoc.xchannel`; operating point by Newton's method from `benches/nodesets/soc.spice`, with ngspice's fallback switched off |
| code_step | down_pulses, up_pulses, down_settle_us, up_settle_us, down_margin_mv | Threshold code from 8 to 5 at 1 ms and back at 3 ms (20 ns edges), no spike, clean supply; pulses in 2 ms after each step, and the time to the DDA output's last excursion over 0.1 mV from its rest or the last pulse's end; breakpoints every 1 us for 0.5 ms from each step |
| restart | cycle_detected, dip_detected, their false pulses, por_dip_ms | Power-up, supply cut at 0.9 ms and a second power-up at 1 ms, a spike at 8 ms, a dip to 1.8 V for 100 us at 10 ms, a spike at 18 ms; breakpoints every 2 us through the first 4 ms, 1.4 ms from each spike and 4 ms from the dip, the step free to 20 us in between |
| clamp | pre_peak_mv, pre_clamped_mv | From the operating point, the recording electrode falls 10 mV at 0.1 ms (5 ns edge); pre_out above vcm_pre 0.5 ms later |
| recovery | start_, fall_ and rise_ detected and false_pulses, por_end_ms, pre_start_mv, dda_start_mv, pre_fall_mv, dda_fall_mv, pre_rise_mv, dda_rise_mv | Power-up from 0 V with a 176 pF, 100 Mohm reference electrode; spikes every 6 ms from 100 ms; the recording electrode falls 10 mV at 112.9 ms and rises 10 mV at 130.9 ms (5 ns edges); spikes and pulses counted from 100 ms and from 5 ms after each step. Breakpoints every 1 us through the first 5 ms and every 2 us through each spike and 2.5 ms after each step; the step grows to 20 us in between |
| recovery_large | detected, false_pulses, por_end_ms, pre_start_mv, dda_start_mv | Power-up from 0 V with a 1.6 nF, 10 Mohm reference electrode, spikes at 100, 106 and 112 ms, counted from 100 ms; breakpoints as in recovery |
| trim | trip_code0_mv, code0_high, trip_code8_mv, trip_code15_mv | Threshold node above vcm_out at codes 15 and 8 from operating points, and at code 0 after a power-up |
| model | centre_error_pct, and the parameters it writes: pre_gain_db, slow_fc_hz, fast_fc_hz, cutoff_ratio, dda_gain, trip_code8_mv, hysteresis_mv, noise_out_mvrms and more | A command bench (`model/characterise.py`): AC and `.noise` of the whole channel at the chosen cutoff code and a deck of the bias and comparator blocks give the model's parameters; Icarus runs the model over 1 to 10 kHz and both band centres are found the same way |
| preamp_layout (in `signoff/preamp.toml`) | gain_min_db, cf_wire_ff | The extracted preamplifier alone, closed loop, with the capacitance across Cf |
| preamp, lpf, bias, dda, comparator | see each deck | Block benches, each block loaded by its next stage |

Every whole-channel bench that starts from an operating point finds it by Newton's method from
nodesets that `tools/make_nodesets.py` generates from settled operating points at the three
corners, at tt 0.1 V either side of 3.3 V and at the six crossings (`make nodesets`). Each node's
nodeset follows the supply, the process and the passives, fitted to those states, and the code
pins bit by bit; the generator checks that Newton's method converges from the written file at all
nine corners and crossings.
A nodeset only sets where Newton's method starts, so every figure rests on the circuit's own DC
solution, with the electrode at its DC level. Each bench prints `electrode_uv`, how far the
recording electrode sits from its DC level, and stops without figures above 1 uV, which a state
from ngspice's transient fallback cannot meet. The failure note on the operating point records the
methods that failed before.

The stability bench breaks the preamplifier's loop inside its schematic core (`preamp_core`),
because the extracted cell has no node where the loop could be broken. Its margins for the
preamplifier are therefore schematic figures, and the extracted cell's closed-loop response is
checked for peaking by `preamp_layout`.

The spike counter, `measure/count_spikes.py`, is the post script of detect, function, startup,
restart and the recovery benches (several times, with `--name`, for their windows). It reads the spike pin and a marker of the known spike starts from the waveform that the
deck writes. A pulse counts as a detection when it rises within 0.6 ms of a spike's start, and
every other pulse, or a second pulse in the same window, is false. A missing, garbled or
truncated waveform is an error, never a count of zero.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The DDA's second pair senses the divider one unit too high, so its gain drops from 4 to 4/3 | `tests/faults/dda_wrong_tap.patch` | function_count in `signoff/spike_channel.toml` |
| The slow scaler's always-on units take their gates from the fast unit's mirror, so the slow cutoff moves up: 2.98 kHz against 1.68 kHz, and the cutoff ratio 1.08 against 3.17 (the model bench at tt on a copy of commit c2c412d with the patch applied, by hand) | `tests/faults/slow_scaler_gate.patch` | function_count in `signoff/spike_channel.toml` |
| The overload window's reference transistor takes its gate from the preamplifier's output in place of vcm (netlist and layout), so the clamp never acts; the patch is built with `make layout` | `tests/faults/window_reference.patch` | clamp_level in `signoff/spike_channel.toml` |
| The shield under Cf links one column early and shorts vp to vss | `tests/faults/shield_on_cfp.patch` | LVS in `signoff/preamp.toml` |

## Open items

`signoff/pending` lists every part of the specification that is not met or not built yet, with
its best figure and its reason. CI prints that list before it signs off.

## Documents

- `doc/datasheet.md`: the IP, its ports, operating conditions and codes, every row at the three
  corners with its margin and source, the curves, and the real-number model with its records.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the benches that cover them.
- `doc/failures/`: a short note for each design failure met on the way, with its cause and fix.
- `benches/crossings.toml` and `make crossings`: each block's shortest bench and the function bench
  at the crossings of the corners, run outside CI.
