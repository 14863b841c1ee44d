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

The threshold code is the channel's trim. Before trim the trip over the DDA output's rest spreads
with a sigma of 1.93, 1.87 and 1.95 mV at tt, ss_cold and ff_hot (40 threshold samples at code 15
at each corner, the population of `make trim-check`, run on the circuits of commit 365d0fe), mostly from the DDA
output's own offset, while an 80 uV spike peaks 11.0 to 11.3 mV over that rest, so the SoC sets
the code for each part. It trims with the electrodes in place and no spikes at them (in saline at
test, or before implant), and with its microcontroller and radio running as they will while
recording, so that the supply ripple is the one the channel will meet:

1. Wait for the start-up time, 100 ms after the supply rises.
2. Set the threshold code to 15.
3. After each change of the code, ignore the spike pin for 100 us, then count its rising edges
   for 20 ms.
4. If no edge came, lower the code by one and go back to step 3. Stop at the first code that
   gives an edge: the firing code.
5. Set the code to the firing code plus 7, at most 15. If code 0 gives no edge either, set code
   5. Wait 100 us before recording.

The whole search takes at most 16 steps of 20.1 ms, about 0.32 s. The 100 us wait comes from the
code_step bench: after the code steps from 8 to 5 and back, with no spike and a clean supply, the
DDA output settles to 0.1 mV of its rest within 75.4, 78.7 and 72.9 us, and back from 5 to 8
within 75.7, 81.8 and 71.7 us, at tt, ss_cold and ff_hot (rows `code_step_settle_*`, at most
100 us), with no pulse (rows `code_step_*_pulses`). Each threshold unit returns its 20 nA through
the threshold resistor into vcm_out, so vcm_out moves with the code and the DDA output follows it
late: after the step from 8 to 5 the DDA output stood up to 0.98 mV (tt), 0.66 mV (ss_cold) and
1.29 mV (ff_hot) over the new trip for a few microseconds, too briefly for the comparator, but a
part with offset may give a pulse there. The procedure ignores the pin for that time. (code_step
runs by `signoff sim` on the working tree of commit c2c412d, schematic blocks with the extracted
preamplifier.)

The firing code is the highest code whose trip lies under what the noise and the ripple reach in
20 ms with no spikes, 1.87, 1.77 and 1.97 mV over the DDA output's rest at tt, ss_cold and ff_hot for the
nominal part (trim_search, `make trim-check` on the working tree of the commit that sets this rule). The nominal part fires first at code 0, 0 and 1 and is set
to code 7, 7 and 8, with its trip 6.59, 7.11 and 6.82 mV over the rest. The spike's second lobe reaches 3.34 to
3.42 mV there and its peak 11.0 to 11.3 mV, so seven codes put the trip over the lobe and under
the peak with about the noise's 20 ms reach to spare on each side, and the trim_search rows hold
the nominal part's record at every corner.

The search sees a part's trip only where the noise reaches. A part whose trip over the rest at
code 0 lies above about 1 to 2 mV, about a third of parts, fires at no code. Its trip at code 0
lies anywhere from that reach to about 6 mV for the highest of 40 samples, and no code serves the
whole span: code 5 clears the second lobe from the bottom of the span and stays under the peak
less the noise's reach while the trip at code 0 lies under about 5.1 to 5.3 mV, about +2.2 sigma.
At the other end a part that fires at code 9 or above is set to code 15 with less than seven codes
of margin, which still clears the second lobe down to a trip at code 15 of about 5.5 mV over the
rest, about -3.9 sigma. These bounds are arithmetic from the figures above, not a simulation.
`make trim-check` runs the trim search and the detect record on the samples with the highest
and the lowest trip of 40 at each corner. In its run (`doc/run_history.md`) the nominal part and
the lowest-trip sample detected 10 of 10 with no false pulse wherever the record ran through (the
lowest-trip sample's record at ss_cold stopped at 17.2 ms on 'timestep too small'), and the
highest-trip sample, which fires at no code, detected 8 of 10 at code 5 at each corner.
