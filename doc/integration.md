# Integration

This guide is for the SoC team that instantiates the channel: how to start it in your own simulation, and how to trim its threshold on the part.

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
lay 4.65 and 4.90 mV over its rest at ss_cold and ff_hot (detect runs in `doc/run_history.md`), and about
4.6 mV at tt (the trip at code 8 less the margin printed, whole run on a clone of commit c2c412d).
Four codes more put the trip 3 to 4 codes, 2.4 to 3.3 mV at tt, over that level, and still about 3.3 mV under
an 80 uV spike's peak. At tt a nominal part fires at code 4 and is set to code 8. By the same
arithmetic (not a simulation), the procedure gives that placing for a part whose trip above its
rest at code 15 lies from about 7.9 to 16.8 mV against 13.0 mV nominal, -2.8 to +2.1 sigma; from
16.8 to about 19.6 mV it sets code 3, with the trip still 7.0 to 9.8 mV over the rest, and under
7.9 mV the code stays 15 with less than four codes of margin. `make trim-check` runs the detect
record with ripple and noise on the samples with the highest and the lowest trip of a population,
each at the code that this procedure gives it, at ss_cold and ff_hot. In its run, recorded in
`doc/run_history.md`, all four trimmed samples detected 10 of 10 spikes with no false pulse.
