# spike_channel datasheet

spike_channel is the spike-detection channel of a wearable neural-recording SoC on IHP SG13G2.
It takes one electrode pair and gives one digital pulse for each extracellular spike of 80 uV,
while a microcontroller and a radio switch on the same 3.0 to 3.6 V supply. It is analog IP on
the kit's thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos), cap_cmim capacitors and rppd
resistors, delivered as hand-written SPICE subcircuits (`cells/`), the preamplifier's layout
script (`layout/preamp.py`) and a real-number SystemVerilog model (`model/spike_channel.sv`).

The signal path is a capacitive-feedback preamplifier of 40 dB, two first-order gm-C low-pass
sections in parallel (slow and fast), a differential difference amplifier (DDA) that gives 4
times the difference of the two sections, so that the channel is a band-pass around 2.7 kHz,
and a continuous-time comparator with hysteresis that drives the spike pin.

The channel has no logic. Its cutoff and threshold codes are static pins that the SoC sets, and
nothing in the channel is clocked, so there is no logic bench, no reset test, no OpenROAD flow
and no logic fault. The specification's logic items do not apply to it.

Every figure below names the run that made it and says where it comes from: the schematic
blocks with the extracted preamplifier (the channel benches of `signoff/spike_channel.toml`),
the preamplifier's extracted layout alone (`signoff/preamp.toml`), or the real-number model.
The figures are not a sign-off: only a `signoff run` whose last line is `SIGNOFF PASS` is one,
and `signoff/pending` lists what is still open.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V. vss is the substrate. |
| inp | analog in | Recording electrode. A negative-going spike gives a positive pulse at the DDA output. |
| inn | analog in | Reference electrode. |
| iref | analog in | 1 uA reference current into the pin, from a source at vdd. The pin rests about two NMOS Vgs above vss. |
| cs3..cs0 | static digital | Cutoff code of the slow section. Nominal 8. |
| cf3..cf0 | static digital | Cutoff code of the fast section. Nominal 8; set it equal to cs. |
| th3..th0 | static digital | Threshold code. Nominal 8. |
| spike | digital out | High while the DDA output is above the trip. The benches load it with one hv inverter and 20 fF of wire. |

The codes are CMOS levels referred to vdd and vss, held static; the benches drive them through
1 kohm with real edges. The top-level subcircuit is `spike_channel` in
`cells/spike_channel.spice`, with the ports in the order above (inp inn iref cs3 cs2 cs1 cs0 cf3
cf2 cf1 cf0 th3 th2 th1 th0 spike vdd vss). Its blocks are the subcircuits `preamp`,
`preamp_core`, `lpf`, `lpf_core`, `dda`, `dda_core`, `comparator` and `bias`: an SoC netlist that
already uses one of these names must rename it before it includes the channel. The benches
instantiate the channel as `xdut`, and nothing in the cells or the model depends on that name.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd to vss | 3.0 to 3.6 V, with up to 50 mV of 100 kHz ripple from the SoC's switching loads |
| Temperature | 0 to 70 C |
| Reference current | 1 uA into iref |
| Electrode | 160 pF beside 100 Mohm a side (about 1 Mohm at 1 kHz), with up to 50 mV of DC offset |
| Start-up time | 100 ms from the supply rising, with a reference electrode of 160 pF to 1.6 nF beside 10 to 100 Mohm; about 3 ms with two equal electrodes |
| Sign-off corners | tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, 0 C, worst-case passives), ff_hot (ff, 3.6 V, 70 C, best-case passives) |

The channel powers up by itself. A supply detector in the bias block holds the power-on pulse
while vdd is low, the pulse closes the preamplifier's fast-settle switches, and it ends about
2 ms after vdd and iref are good (the `por_ms` parameter below), falling over about 100 us. A
dip of the supply under the detector's level re-arms it. With two equal electrodes, spikes are
detected from about 3 ms after the supply rises (startup bench). A reference electrode unlike the
recording one leaves a difference of the two power-up kicks through Cin that decays with the
electrodes' own time constants (about 17 ms), so the start-up time is 100 ms (recovery benches).

## Cutoff code

Each gm-C section is an OTA with a weak-inversion PMOS pair in unity feedback into a capacitor
C. In weak inversion the pair's transconductance is proportional to its tail current, so the
section's cutoff is

    fc = gm / (2 pi C),   gm = I_tail / (2 n U_T),   I_tail(code) = I_tail(8) (8 + code) / 16

and the cutoff follows the code as (8 + code) / 16 of its value at code 8, from 0.5 times at
code 0 to 1.44 times at code 15. The tails at code 8 are 15.7 nA (slow) and 52 nA (fast), into
18.7 pF each. Both sections take the same code, so the ratio of their cutoffs, and the shape of
the band-pass, stays the same while its centre moves. The band bench picks the code whose centre
lies nearest 2.73 kHz at each corner.

## Threshold code

The comparator compares the DDA output with a threshold node that sits above vcm_out by a
current into a 40 kohm resistor. One 20 nA unit is always on and the code adds 20 nA a step, so
the upper trip at the DDA output is

    V_trip(th) = (th + 1) x 20 nA x 40 kohm = (th + 1) x 0.8 mV

plus the comparator's offset. 40 nA of hysteresis current, steered onto the threshold node
while the output is high, puts the lower trip about 1.6 mV under the upper one. Referred to the
tissue, a trip is V_trip divided by the channel's gain from the tissue to the DDA output at the
spike's peak (the band-pass peak gain of about 0.6 times the preamplifier's 100 and the DDA's 4).
The code trims the channel's offset and spread: codes 0 and 15 lie about 6 mV either side of
code 8 at the DDA output (trim bench, 6.53 and 5.71 mV at tt in the whole run on a clone of commit c2c412d,
schematic blocks with the extracted preamplifier).

The detection figures, the rows on them and the trim's margins are for a biphasic spike, a trough
of 80 uV over 0.25 ms followed by 32 uV over 0.6 ms (`benches/fixture.spice`). At the DDA output it
peaks 11.22, 11.28 and 11.00 mV over the rest at tt, ss_cold and ff_hot, and 0.88 ms after its
start it gives a second positive lobe of 3.34, 3.35 and 3.42 mV (a noise-free record of two
spikes at threshold code 15 from a deck kept outside the repository, run by `signoff sim` on the
circuits of commit 365d0fe, schematic blocks with the extracted preamplifier). The trip must lie over that lobe and under the peak, each by more than the noise
reaches. A spike whose second phase is larger gives a larger lobe: a charge-balanced spike with a
40 uV, 0.5 ms second phase gives 4.58, 4.57 and 4.71 mV (the same kind of record and run), which
the trimmed trip clears by less.

### Trimming the threshold

The SoC trims each part once, after the 100 ms start-up, with no spikes at the electrodes and its
own loads switching as in use. It starts at code 15 and steps down one code at a time; after each
change it ignores the spike pin for 100 us and then counts rising edges for 20 ms. The first code
that gives an edge is the firing code. The part is set to the firing code plus 7, at most 15, or
to code 5 if no code fires. The search takes at most about 0.32 s.

| Step | Figure | Source |
|---|---|---|
| Wait after a code change | 100 us; the DDA output settles to 0.1 mV of its rest within 71.7 to 81.8 us after a step between codes 8 and 5, with no pulse | code_step bench at tt, ss_cold and ff_hot, schematic blocks with the extracted preamplifier, `signoff sim` on the working tree of commit c2c412d |
| Count window | 20 ms, in which noise and ripple reach 1.87, 1.77 and 1.97 mV over the DDA output's rest at tt, ss_cold and ff_hot (highest 10 us average over the mean, nominal part, no spikes) | `make trim-check` on the working tree of the commit that sets this rule |
| Firing code of the nominal part | 0, 0 and 1 at tt, ss_cold and ff_hot | the same runs |
| Margin | 7 codes over the firing code: the nominal part is set to code 7, 7 and 8, with its trip 6.59, 7.11 and 6.82 mV over the rest, between the second lobe plus the noise's reach (5.1 to 5.4 mV) and the peak less that reach (9.0 to 9.5 mV) | the same runs, rows trimmed_detect_count and trimmed_detect_false |
| No firing code | code 5: a part whose trip at code 0 lies over the noise's reach is placed between the same bounds while that trip lies under about 5.1 to 5.3 mV over the rest | arithmetic from the figures above and the trim bench's step |

The procedure places the trip between those bounds for parts whose trip over the rest at code 15
lies from about 5.5 mV to about 17.6 mV at tt, against 13.1 mV nominal, about -3.9 to +2.3
sigma of the trip spread (1.93 mV at tt, 40 samples). A part further up fires at no code, and
code 5 puts its trip within the noise's reach of the spike's peak, so it misses spikes: the
highest-trip sample of 40, about +2.4 sigma, detected 8 of 10 at each corner. By a normal
distribution that is about 1% of parts at each corner, and it stays open in `signoff/pending`
(`trim_coverage`). `doc/integration.md` gives the procedure step by step and the runs of `make
trim-check`.

## Overload and recovery

The preamplifier clamps its output about 0.12 V above vcm_pre (114 to 127 mV from 3 to 5 ms in the 1.6 nF recovery runs named in `doc/run_history.md`, extracted preamplifier). A window pair on pre_out and vcm
passes 80% of its 0.25 uA tail to the pre_out side at that level. A copy of that side's current
beyond 0.2 uA, at most 50 nA, flows into an NMOS diode, and a mirror sinks a five-hundredth of it from vp,
which lowers pre_out. While the electrodes drive pre_out upward, it is held at the edge and the
filters see no step. The divider keeps the clamp's loop well inside the preamplifier's bandwidth. Below vcm the pseudo-resistor's own
Vgs grows with the output, so a downward overload clears within microseconds without a clamp.
The clamp draws about 0.4 uA more from vdd.

| Event | Recovery | Rows |
|---|---|---|
| Power-up from 0 V with a 176 pF, 100 Mohm reference electrode | every spike from 100 ms detected, no false pulse from 100 ms | recovery_start_count, recovery_start_false |
| Power-up from 0 V with a 1.6 nF, 10 Mohm reference electrode | every spike from 100 ms detected, no false pulse from 100 ms | recovery_large_count, recovery_large_false |
| 10 mV fall of the recording electrode, 5 ns edge | pre_out back under 0.2 V above vcm_pre within 0.5 ms; every spike from 5 ms after the step detected, no false pulse from then on | clamp_level, recovery_fall_count, recovery_fall_false |
| 10 mV rise of the recording electrode, 5 ns edge | the same | recovery_rise_count, recovery_rise_false |

After the clamp lets go, pre_out relaxes from the window's edge through the pseudo-resistor at 2
to 5 mV/ms, which moves the DDA output down by up to 2 mV 5 ms after a step (recovery runs named in
`doc/run_history.md`). The smaller
events below were run in the design review's third round, before the clamp (schematic blocks with
the extracted preamplifier, commit e0459b2). A 2 mV step at the electrode gives one pulse of its
own, and when the step drives the output up that pulse can cover the next spike's window, about
0.93 ms. 50 Hz hum of 1 mVpp at the electrode cost 1 of 10 spikes at tt and 3 at ss_cold.

## Rows of the specification

The table is written by `tools/datasheet.py` (`make datasheet`) from the run's
`spec/values.csv` and the limits in `signoff/spike_channel.limits.toml` and
`signoff/spike_channel.toml`. Margin is the distance to the nearer limit, positive when met.

<!-- rows begin: generated by tools/datasheet.py, do not edit -->
Run: signoff run signoff/spike_channel.toml on a clone of commit 9fcdb2b, 2026-12-25, verdict SIGNOFF PASS. Source of each figure: the schematic blocks with the extracted preamplifier unless the Source column says otherwise. A row that holds mismatch samples shows the statistic that its limit holds. A dash marks a corner where the row does not run: rows of mismatch samples run at tt, and a row limited to tt gives its reason in `signoff/spike_channel.toml`. Stretch rows gate nothing. Whether a row is signed off is the run's verdict and `signoff/pending`, not this table.

| Row | Limit | tt | ss_cold | ff_hot | Least margin | Source |
|---|---|---|---|---|---|---|
| preamp_gain_min: Preamplifier gain from its input pins, lowest from 300 Hz to 5 kHz (40 dB within 1 dB) | at least 39 dB | 39.97 | 39.98 | 39.82 | 0.8246 dB | schematic blocks with the extracted preamplifier |
| preamp_gain_max: Preamplifier gain from its input pins, highest from 300 Hz to 5 kHz (40 dB within 1 dB) | at most 41 dB | 40.42 | 40.38 | 40.48 | 0.5218 dB | schematic blocks with the extracted preamplifier |
| noise: Amplifier input-referred noise from 300 Hz to 5 kHz, electrode noise excluded | at most 8 uVrms | 2.899 | 2.749 | 3.239 | 4.761 uVrms | schematic blocks with the extracted preamplifier |
| noise_stretch (stretch): Amplifier input-referred noise, stretch goal | at most 5 uVrms | 2.899 | 2.749 | 3.239 | 1.761 uVrms | schematic blocks with the extracted preamplifier |
| psrr: Input-referred supply rejection at 1 kHz, the worse of preamplifier and whole channel | at least 50 dB | 94.1 | 94 | 92.67 | 42.67 dB | schematic blocks with the extracted preamplifier |
| psrr_stretch (stretch): Input-referred supply rejection at 1 kHz, stretch goal | at least 60 dB | 94.1 | 94 | 92.67 | 32.67 dB | schematic blocks with the extracted preamplifier |
| band_centre: Spike-band centre of the whole channel after choosing the cutoff codes | 2.2 to 3.3 kHz | 2.785 | 2.785 | 2.721 | 0.5151 kHz | schematic blocks with the extracted preamplifier |
| detect_count: 80 uV spikes detected, of ten in 20 ms, with 50 mV 100 kHz supply ripple | 10 spikes | 10 | 10 | 10 | 0 spikes | schematic blocks with the extracted preamplifier |
| detect_false: False pulses in the same 20 ms record | at most 0 pulses | 0 | 0 | 0 | 0 pulses | schematic blocks with the extracted preamplifier |
| function_count: 80 uV spikes detected, of five, clean supply, typical corner | 5 spikes | 5 | — | — | 0 spikes | schematic blocks with the extracted preamplifier |
| function_false: False pulses in the same record, typical corner | at most 0 pulses | 0 | — | — | 0 pulses | schematic blocks with the extracted preamplifier |
| threshold_spread: Input-referred threshold spread before trim, 40 fixed-seed mismatch samples: sigma 20 uV, so 3-sigma 60 uV | at most 20 uV | 13.9 | — | — | 6.097 uV | schematic blocks with the extracted preamplifier; sigma of 40 samples |
| supply_current: Supply current of the whole channel, idle, taken from a transient | at most 50 uA | 24.57 | — | — | 25.43 uA | schematic blocks with the extracted preamplifier |
| stability: Lowest phase margin of every feedback loop in the channel | at least 45 deg | 69.11 | 67.2 | 68.29 | 22.2 deg | schematic: the blocks' cores, each loop broken by a probe |
| startup_count: Test spike detected 8 ms after the supply rises from 0 V | 1 spikes | 1 | 1 | 1 | 0 spikes | schematic blocks with the extracted preamplifier |
| startup_false: Pulses other than the test spike's, from 3 ms to 10 ms after the supply rises | at most 0 pulses | 0 | 0 | 0 | 0 pulses | schematic blocks with the extracted preamplifier |
| model_centre: Band centre of the real-number model against the transistors | at most 5 % | 0.7678 | 1.875 | 1.083 | 3.125 % | model against the schematic blocks with the extracted preamplifier |
| stability_por: Preamplifier phase margin with the power-on pulse high and the fast-settle switches closed | at least 45 deg | 69.11 | 67.2 | 68.29 | 22.2 deg | schematic: the blocks' cores, each loop broken by a probe |
| trim_code0: Threshold node above vcm_out at threshold code 0, so that a part with a high offset can be trimmed down | at most 1 mV | 0.816 | 0.88 | 0.756 | 0.12 mV | schematic blocks with the extracted preamplifier |
| trim_code15: Threshold node above vcm_out at threshold code 15, at least 15 units of 0.67 mV | at least 10 mV | 13.05 | 14.08 | 12.09 | 2.091 mV | schematic blocks with the extracted preamplifier |
| comparator_ripple: vdd to the comparator's differential input at 100 kHz, so that supply ripple stays inside the hysteresis | at least 40 dB | 42.76 | 42.93 | 42.19 | 2.19 dB | schematic blocks with the extracted preamplifier |
| function_rest: DDA output at rest against its operating point, so that every record starts settled | at most 0.3 mV | 0.02473 | — | — | 0.2753 mV | schematic blocks with the extracted preamplifier |
| threshold_hysteresis: Hysteresis at the DDA output of every mismatch sample, so that none chatters on noise | at least 0.5 mV | 1.223 | — | — | 0.723 mV | schematic blocks with the extracted preamplifier; worst of 40 samples |
| restart_cycle_count: Spike at 8 ms detected after a second power-up 1 ms after the first | 1 spikes | 1 | 1 | 1 | 0 spikes | schematic blocks with the extracted preamplifier |
| restart_cycle_false: Pulses other than the spike's from 3 ms to 10 ms, after the second power-up | at most 0 pulses | 0 | 0 | 0 | 0 pulses | schematic blocks with the extracted preamplifier |
| restart_dip_count: Spike at 18 ms detected after the supply dips to 1.8 V for 100 us at 10 ms | 1 spikes | 1 | 1 | 1 | 0 spikes | schematic blocks with the extracted preamplifier |
| restart_dip_false: Pulses other than the spike's from 13 ms to 20 ms, after the dip | at most 0 pulses | 0 | 0 | 0 | 0 pulses | schematic blocks with the extracted preamplifier |
| trim_code0_rest: Spike output at threshold code 0 after a power-up, 1 if it rests high; the nominal part must rest low | at most 0 state | 0 | 0 | 0 | 0 state | schematic blocks with the extracted preamplifier |
| model_clamp: Preamplifier output above vcm_pre 0.5 ms after a 10 mV fall of the recording electrode, real-number model against the transistors | at most 15 % | 1.565 | 4.407 | 5.433 | 9.567 % | model against the schematic blocks with the extracted preamplifier |
| clamp_level: Preamplifier output above vcm_pre 0.5 ms after a 10 mV fall of the recording electrode, held by the output clamp | at most 200 mV | 105.2 | 119.4 | 88.65 | 80.64 mV | schematic blocks with the extracted preamplifier |
| recovery_start_count: Spikes at 100, 106 and 112 ms detected after a power-up from 0 V with a 176 pF, 100 Mohm reference electrode | 3 spikes | 3 | 3 | 3 | 0 spikes | schematic blocks with the extracted preamplifier |
| recovery_start_false: Pulses other than the spikes' from 100 ms to the electrode's fall, with the 176 pF reference electrode | at most 0 pulses | 0 | 0 | 0 | 0 pulses | schematic blocks with the extracted preamplifier |
| recovery_fall_count: Spikes from 5 ms after a 10 mV fall of the recording electrode with a 5 ns edge, all detected | 3 spikes | 3 | 3 | 3 | 0 spikes | schematic blocks with the extracted preamplifier |
| recovery_fall_false: Pulses other than the spikes' from 5 ms after the electrode's fall to its rise | at most 0 pulses | 0 | 0 | 0 | 0 pulses | schematic blocks with the extracted preamplifier |
| recovery_rise_count: Spikes from 5 ms after a 10 mV rise of the recording electrode with a 5 ns edge, all detected | 3 spikes | 3 | 3 | 3 | 0 spikes | schematic blocks with the extracted preamplifier |
| recovery_rise_false: Pulses other than the spikes' from 5 ms after the electrode's rise to the end of the record | at most 0 pulses | 0 | 0 | 0 | 0 pulses | schematic blocks with the extracted preamplifier |
| recovery_large_count: Spikes at 100, 106 and 112 ms detected after a power-up from 0 V with a 1.6 nF, 10 Mohm reference electrode | 3 spikes | 3 | 3 | 3 | 0 spikes | schematic blocks with the extracted preamplifier |
| recovery_large_false: Pulses other than the spikes' from 100 ms on, with the 1.6 nF reference electrode | at most 0 pulses | 0 | 0 | 0 | 0 pulses | schematic blocks with the extracted preamplifier |
| code_step_down_pulses: Pulses in 2 ms after the threshold code steps from 8 to 5 with no spike and a clean supply | at most 0 pulses | 0 | 0 | 0 | 0 pulses | schematic blocks with the extracted preamplifier |
| code_step_up_pulses: Pulses in 2 ms after the threshold code steps back from 5 to 8 with no spike and a clean supply | at most 0 pulses | 0 | 0 | 0 | 0 pulses | schematic blocks with the extracted preamplifier |
| code_step_settle_down: Settling of the DDA output to 0.1 mV of its rest after the threshold code steps from 8 to 5: the wait of the trim procedure | at most 100 us | 75.85 | 79.07 | 72.95 | 20.93 us | schematic blocks with the extracted preamplifier |
| code_step_settle_up: Settling of the DDA output to 0.1 mV of its rest after the threshold code steps from 5 to 8: the wait of the trim procedure | at most 100 us | 75.12 | 81.56 | 71.67 | 18.44 us | schematic blocks with the extracted preamplifier |
| soc_start_settled: Electrode off its DC level at the operating point found under instance xsoc.xchannel from the nodesets written for it | at most 1 uV | 0.209 | 0.209 | 0.209 | 0.791 uV | schematic blocks with the extracted preamplifier |
| preamp_block_gain_min: Preamplifier core alone, gain from its input pins, lowest from 300 Hz to 5 kHz (40 dB within 1 dB) | at least 39 dB | 39.91 | 39.92 | 39.83 | 0.83 dB | schematic blocks with the extracted preamplifier |
| preamp_block_gain_max: Preamplifier core alone, gain from its input pins, highest from 300 Hz to 5 kHz (40 dB within 1 dB) | at most 41 dB | 39.99 | 39.99 | 39.99 | 1.01 dB | schematic blocks with the extracted preamplifier |
| preamp_block_bandwidth: Preamplifier core alone, upper -3 dB frequency of the closed loop, so that 5 kHz loses under 0.2 dB | at least 25000 Hz | 30642 | 33248 | 25855 | 855.4 Hz | schematic blocks with the extracted preamplifier |
| preamp_block_ota_gain: Preamplifier OTA gain at 1 Hz as a follower, which keeps the closed-loop gain error under 0.1 dB | at least 80 dB | 106.8 | 106.5 | 106.9 | 26.47 dB | schematic blocks with the extracted preamplifier |
| preamp_block_phase_margin: Preamplifier core alone, phase margin of its loop with the power-on pulse low, loaded by two section input gates | at least 45 deg | 91.87 | 91.62 | 92.19 | 46.62 deg | schematic blocks with the extracted preamplifier |
| lpf_block_slow_cutoff: Slow section's cutoff at code 8; with the fast row it keeps the band centre, the geometric mean of the cutoffs, within 2.28 to 3.28 kHz | 1300 to 1850 Hz | 1619 | 1642 | 1453 | 152.9 Hz | schematic blocks with the extracted preamplifier |
| lpf_block_fast_cutoff: Fast section's cutoff at code 8; with the slow row it keeps the band centre, the geometric mean of the cutoffs, within 2.28 to 3.28 kHz | 4000 to 5800 Hz | 5020 | 5047 | 4568 | 568 Hz | schematic blocks with the extracted preamplifier |
| lpf_block_cutoff_ratio: Fast over slow cutoff at code 8, near the specification's 4.8 over 1.55 kHz | 2.9 to 3.3 ratio | 3.101 | 3.074 | 3.144 | 0.1559 ratio | schematic blocks with the extracted preamplifier |
| bias_block_preamp_current: Bias output to the preamplifier, a 1 uA mirror of iref, within 10% | 0.9 to 1.1 uA | 1.025 | 1.02 | 1.03 | 0.0699 uA | schematic blocks with the extracted preamplifier |
| bias_block_dda_current: Bias output to the DDA, a 1 uA mirror of iref, within 10% | 0.9 to 1.1 uA | 1 | 1 | 1 | 0.09957 uA | schematic blocks with the extracted preamplifier |
| bias_block_comparator_current: Bias output to the comparator, a 1 uA mirror of iref, within 10% | 0.9 to 1.1 uA | 1 | 1 | 1 | 0.09957 uA | schematic blocks with the extracted preamplifier |
| bias_block_slow_tail: Slow section's tail at cutoff code 8, 16 units of 0.98 nA (15.7 nA) within 10% | 14.1 to 17.3 nA | 15.69 | 15.34 | 16.35 | 0.9503 nA | schematic blocks with the extracted preamplifier |
| bias_block_fast_tail: Fast section's tail at cutoff code 8, 16 units (52 nA) within 10% | 46.8 to 57.2 nA | 51.86 | 51.06 | 53.32 | 3.879 nA | schematic blocks with the extracted preamplifier |
| bias_block_threshold_current: Threshold current at threshold code 8, nine units of 20 nA within 10% | 162 to 198 nA | 180.7 | 178.8 | 183.6 | 14.43 nA | schematic blocks with the extracted preamplifier |
| bias_block_vcm_pre: Preamplifier's reference, inside the 1.2 to 1.7 V that a PMOS input's headroom allows | 1.2 to 1.7 V | 1.416 | 1.546 | 1.292 | 0.09162 V | schematic blocks with the extracted preamplifier |
| bias_block_vcm_out: DDA's and comparator's reference, inside the 1.2 to 1.7 V that a PMOS input's headroom allows | 1.2 to 1.7 V | 1.367 | 1.494 | 1.249 | 0.04857 V | schematic blocks with the extracted preamplifier |
| bias_block_por_width: Power-on pulse after a power-up, about 2 ms, and short enough that the channel is ready 5 ms after the supply rises | 1.5 to 3 ms | 2.17 | 2.25 | 2.036 | 0.5357 ms | schematic blocks with the extracted preamplifier |
| bias_block_por_width_dip: Power-on pulse after the supply dips to 1.8 V for 100 us, so that the pulse re-arms | 1.5 to 3 ms | 2.215 | 2.291 | 2.076 | 0.5762 ms | schematic blocks with the extracted preamplifier |
| bias_block_por_width_again: Power-on pulse after the supply is cut to 0 V for 100 us and rises again, so that the pulse re-arms | 1.5 to 3 ms | 2.155 | 2.238 | 2.021 | 0.5212 ms | schematic blocks with the extracted preamplifier |
| dda_block_gain: DDA gain from its first pair to its output at 1 kHz, 4 within 2% | 3.92 to 4.08 V/V | 3.984 | 3.986 | 3.98 | 0.0604 V/V | schematic blocks with the extracted preamplifier |
| dda_block_phase_margin: DDA loop broken between its output stage and divider, with vcm held, which gives the full feedback factor of 1/4 | at least 45 deg | 96.39 | 93.84 | 100.9 | 48.84 deg | schematic blocks with the extracted preamplifier |
| dda_block_supply_rejection: vdd to the DDA output against its reference at 100 kHz, with the comparator as its load | at least 40 dB | 47.11 | 46.76 | 47.33 | 6.764 dB | schematic blocks with the extracted preamplifier |
| comparator_block_hysteresis: Hysteresis at the DDA output at threshold code 8: at least three times the 0.5 mVpp of supply ripple at the comparator's input, and under the four codes (2.9 to 3.5 mV) that trim puts between the trip and the noise's reach, so that each pulse ends | 1.5 to 2.5 mV | 2.023 | 2.245 | 1.796 | 0.2548 mV | schematic blocks with the extracted preamplifier |
| comparator_block_trip_code8: Upper trip above vcm_out at the DDA output at threshold code 8, near 6.5 mV and moved about 10% by rppd at the corners | 5.5 to 7.5 mV | 6.516 | 7.134 | 5.889 | 0.3664 mV | schematic blocks with the extracted preamplifier |
| comparator_block_trip_code0: Upper trip above vcm_out at threshold code 0, so that a part with a high offset can be trimmed down | at most 1 mV | 0.1203 | 0.1645 | 0.09039 | 0.8355 mV | schematic blocks with the extracted preamplifier |
| comparator_block_trip_code15: Upper trip above vcm_out at threshold code 15 | at least 10 mV | 12.1 | 13.27 | 10.97 | 0.9662 mV | schematic blocks with the extracted preamplifier |
| comparator_block_delay: Delay for an 8 mV step; under 10 us a trip read 1 us before the edge on the bench's 5 mV/ms ramp is off by under 0.05 mV | at most 10 us | 5.572 | 6.244 | 4.912 | 3.756 us | schematic blocks with the extracted preamplifier |
| comparator_block_ripple: Output edges through one slow crossing up and down at code 8 with 50 mV of square ripple on the supply, one each way | 2 edges | 2 | 2 | 2 | 0 edges | schematic blocks with the extracted preamplifier |
<!-- rows end -->

## Curves

Every curve is drawn by `tools/datasheet.py` (`make datasheet`) from the files that the benches
of the same run wrote into their run folders, and each plot names its bench and source.

![Preamplifier gain](plots/preamp_gain.png)

![Input-referred noise density](plots/noise_density.png)

![Band-pass at cutoff codes 0, 8 and 15](plots/band.png)

![Trip against threshold code](plots/trip.png)

![Supply rejection](plots/psrr.png)

![One detected spike](plots/spike.png)

The preamplifier's layout (`make layout-png`, drawn by `layout/picture.py` from the layout that
`layout/preamp.py` writes):

![Preamplifier layout](preamp_layout.png)

## Real-number model

`model/spike_channel.sv` models the channel block by block, with the same ports as the
transistor channel (the analog pins as `real`, the codes and spike as `logic`). It steps each
block's equation at a fixed step of 1 us, which the benches state as the parameter `STEP`:

- bias: the channel is powered while vdd - vss is at least `vdd_on_v` and iref at least half of
  `iref_a`; the power-on pulse then lasts `por_s`; every current scales with iref / `iref_a`.
- preamplifier: gain `pre_gain` with a first-order high-pass at `pre_f_low_hz` (the
  pseudo-resistors, held at the input while the power-on pulse is high) and a first-order
  low-pass at `pre_f_high_hz`, limited at the rails. Above `clamp_edge_v` over vcm_pre the
  output clamp pulls pre_out back with the time constant `clamp_tau_s`, at most `clamp_slew_v_s`,
  and the charge that it removes stays on the high-pass, as it does on the feedback capacitor.
- each gm-C section: a first-order low-pass whose cutoff is the measured cutoff at the measured
  code, times (8 + code) / (8 + measured code), times the bias scale.
- DDA: gain `dda_gain` with a first-order low-pass at `dda_f_hz` and its output offset.
- comparator: upper trip `trip_zero_v + th x trip_step_v`, lower trip `hysteresis_v` under it,
  and a transport delay `cmp_delay_s`.
- noise (parameter `NOISE`, seeded by `SEED`): white noise of `noise_v_rthz` at the electrode
  pins, sized so that the model gives the channel's whole noise at the comparator's input.

Each section is discretised exactly (step gain 1 - exp(-2 pi f STEP)), so a figure does not
depend on the simulator. The parameters are read at time zero from a file named by the plusarg
`+spike_channel_params=PATH`; a missing, short or garbled file stops the run.

The `model` bench (`python3 model/characterise.py`, run by `signoff` at each corner) simulates
the blocks through the sign-off's netlist: the whole channel's AC transfer at the chosen cutoff
code gives the preamplifier's gain and corners, each section's cutoff, the DDA's gain and
bandwidth and the electrode divider; a `.noise` run gives the whole noise at the comparator's
input; the bias and comparator blocks give the trip at every threshold code, the hysteresis, the
delay for a step to 2 mV above the trip, and the power-on level and pulse. The channel deck runs
at the corner's supply, which it states after the benches' fixture, and the bench stops when the
channel's supply pin sits more than 1 mV off it. It writes these into
`spike_channel.params` in its own run folder, sweeps the model in Icarus (`iverilog -g2012`) over
1 to 10 kHz at 100 points a decade, finds both band centres the same way (the highest point and
a parabola through it and its neighbours in log frequency and dB), and prints
`centre_error_pct`, held by the row model_centre (at most 5%).

The clamp's parameters come from the extracted preamplifier at the corner: `model/decks/window.sp`
sweeps pre_out up to 0.5 V over vcm_pre with the fast-settle switches closed and reads the
clamp's sink current, whose 10% and 90% points give the edge and the slope, and the capacitance
between out and vn in the sign-off's netlist, measured at 1 kHz, turns the slope into the time
constant and the full sink current into the largest pull. `model/decks/clamp.sp` drops the
recording electrode by 10 mV on the transistors, as the clamp bench does, and the model takes the
same step. The bench prints pre_out over vcm_pre 0.5 ms after the step from both and their
difference, `clamp_error_pct`, held by the row model_clamp (at most 15%). The window deck feeds
the preamplifier from an ideal 1 uA source and an ideal vcm_pre at the channel's level, because a
stand-alone bias block needed gmin stepping to find its operating point.

<!-- model begin: generated by tools/datasheet.py, do not edit -->
Run: signoff run signoff/spike_channel.toml on a clone of commit 9fcdb2b, 2026-12-25, verdict SIGNOFF PASS, the `model` bench at each corner. Block figures are the schematic blocks with the extracted preamplifier; the model's centre is the real-number model with these parameters.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cutoff code of both sections (`code_chosen`) | 8 | 8 | 8 |
| preamplifier midband gain (dB) (`pre_gain_db`) | 40.07 | 40.07 | 40.07 |
| preamplifier low corner (Hz) (`pre_f_low_hz`) | 33.34 | 29.25 | 68.47 |
| preamplifier high corner (Hz) (`pre_f_high_hz`) | 42302 | 45894 | 37090 |
| slow section cutoff (Hz) (`slow_fc_hz`) | 1680 | 1659 | 1658 |
| fast section cutoff (Hz) (`fast_fc_hz`) | 5333 | 5308 | 5192 |
| fast over slow cutoff (`cutoff_ratio`) | 3.174 | 3.2 | 3.131 |
| DDA gain (`dda_gain`) | 3.997 | 3.997 | 3.997 |
| DDA closed-loop bandwidth (Hz) (`dda_f_hz`) | 11200 | 11333 | 10611 |
| electrode divider, tissue to pins (`electrode_gain`) | 0.938 | 0.9325 | 0.9436 |
| upper trip at threshold code 8 (mV) (`trip_code8_mv`) | 7.474 | 8.088 | 6.9 |
| trip step per threshold code (mV) (`trip_step_mv`) | 0.8157 | 0.8803 | 0.7557 |
| comparator offset (mV) (`comparator_offset_mv`) | 0.1327 | 0.1645 | 0.09818 |
| hysteresis (mV) (`hysteresis_mv`) | 2.063 | 2.285 | 1.835 |
| comparator delay, 2 mV overdrive (us) (`cmp_delay_us`) | 9.405 | 10.51 | 8.3 |
| supply detector level (V) (`vdd_on_v`) | 2.349 | 2.671 | 1.935 |
| power-on pulse (ms) (`por_ms`) | 2.05 | 2.122 | 1.919 |
| whole noise at the comparator input, 10 Hz to 100 kHz (mVrms) (`noise_out_mvrms`) | 0.595 | 0.5626 | 0.6484 |
| model noise density at the electrode pins (nV/√Hz) (`noise_nv_rthz`) | 34.21 | 32.14 | 38.44 |
| band centre of the channel (kHz) (`channel_centre_khz`) | 2.785 | 2.771 | 2.715 |
| band centre of the model (kHz) (`model_centre_khz`) | 2.764 | 2.719 | 2.686 |
| centre error (%) (`centre_error_pct`) | 0.7678 | 1.875 | 1.083 |
| clamp edge above vcm_pre (mV) (`clamp_edge_mv`) | 96.33 | 93.27 | 94.9 |
| clamp time constant on the feedback capacitor (us) (`clamp_tau_us`) | 70.92 | 84.6 | 60.33 |
| clamp's largest pull (V/ms) (`clamp_slew_v_ms`) | 2.21 | 1.763 | 2.972 |
| pre_out above vcm_pre 0.5 ms after a 10 mV fall, transistors (mV) (`clamp_transistor_mv`) | 105.2 | 119.4 | 88.65 |
| the same, model (mV) (`clamp_model_mv`) | 103.6 | 124.6 | 93.47 |
| clamp error (%) (`clamp_error_pct`) | 1.565 | 4.407 | 5.433 |
<!-- model end -->

`model/spike_channel_tb.sv` checks the model against its own parameters (`make test` runs it
through `tests/test_model.py`): a sine at the centre gives the predicted gain, a slow ramp trips
the comparator at the trip and releases it one hysteresis lower, a known spike train gives its
known count through `measure/count_spikes.py`, and a missing or garbled parameter file fails.

### Model records

Detection against spike amplitude and the false-pulse rate need records too long for
transistors, so they run on the model, with the parameters that the model bench wrote at the
same corner. They are make targets, outside CI:

    make model-records CORNER=tt        # likewise ss_cold and ff_hot

which runs the model bench at the corner into `build/model/CORNER.sim` and then
`model/records.py` into `build/model/CORNER`. The detection record drives 200 biphasic spikes
2 ms apart through the electrode's gain, at 40 to 120 uV at the tissue, with the channel's noise
on (seed 1, the same draw at every amplitude), at the chosen cutoff code and threshold code 8.
The false-pulse record runs 10 s of the channel's noise alone into twelve comparators at
threshold codes 4 to 15. `measure/count_spikes.py` counts both. A false-pulse count of zero
means a rate under one pulse in the record, 0.1 per second.

<!-- records begin: generated by tools/datasheet.py, do not edit -->
Model figures, from make model-records at tt, ss_cold and ff_hot on the working tree of commit 9fcdb2b.

Spikes detected of those driven, and false pulses in the same record, threshold code 8:

| Spike at the tissue (uV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 40 | 0 of 200, 0 false | 0 of 200, 0 false | 0 of 200, 0 false |
| 50 | 4 of 200, 0 false | 0 of 200, 0 false | 36 of 200, 0 false |
| 60 | 113 of 200, 0 false | 37 of 200, 0 false | 176 of 200, 0 false |
| 70 | 200 of 200, 0 false | 189 of 200, 0 false | 200 of 200, 0 false |
| 80 | 200 of 200, 0 false | 200 of 200, 0 false | 200 of 200, 0 false |
| 90 | 200 of 200, 0 false | 200 of 200, 0 false | 200 of 200, 0 false |
| 100 | 200 of 200, 0 false | 200 of 200, 0 false | 200 of 200, 0 false |
| 110 | 200 of 200, 0 false | 200 of 200, 0 false | 200 of 200, 0 false |
| 120 | 200 of 200, 0 false | 200 of 200, 0 false | 200 of 200, 0 false |

False pulses in the channel's own noise, no spikes:

| Threshold code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 5 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 6 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 7 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 8 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 9 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 10 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 11 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 12 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 13 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 14 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
| 15 | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) | 0 in 10 s (under 0.1/s) |
<!-- records end -->

![Detection against amplitude](plots/detection.png)

![False-pulse rate](plots/false_rate.png)

The model's noise is white at the electrode pins. The transistors' noise rises below about
1 kHz, where the band-pass gives little gain, so the model's whole noise matches the channel's
but its spectrum does not, and the records are model figures, not a prediction of the channel's
own rate of rare events.

## Open items

`signoff/pending` holds every row not met and every part not built yet, with its best figure and
its reason. CI prints it before it signs off.
