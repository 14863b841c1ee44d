# Benches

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
| trim_search | detected, false_pulses, firing_code, trimmed_code, start, records | The trim procedure of the datasheet on the part, with ripple and noise as in detect and no spikes: from the operating points it takes the lowest code whose trip lies 3 sigma of the DDA output's noise over its rest, then counts the spike pin's rising edges for 20 ms at each code, each from that code's own operating point, stepping down from a code that gives none and up from one that gives some until the firing code is found; then ten spikes as in detect at the code that the procedure gives |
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
| model | centre_error_pct, clamp_error_pct, and the parameters it writes: pre_gain_db, slow_fc_hz, fast_fc_hz, cutoff_ratio, dda_gain, trip_code8_mv, hysteresis_mv, noise_out_mvrms, clamp_edge_mv, clamp_tau_us and more | A command bench (`model/characterise.py`): AC and `.noise` of the whole channel at the chosen cutoff code, a deck of the bias and comparator blocks and a sweep of the preamplifier's clamp give the model's parameters; Icarus runs the model over 1 to 10 kHz and both band centres are found the same way, and the clamp bench's electrode fall runs on the transistors and on the model |
| preamp_layout (in `signoff/preamp.toml`) | gain_min_db, cf_wire_ff | The extracted preamplifier alone, closed loop, with the capacitance across Cf |
| preamp, lpf, bias, dda, comparator | see each deck; rows `*_block_*` | Block benches, each block loaded by its next stage, with rows of their own on the preamplifier's gain, bandwidth, OTA gain and phase margin, the sections' cutoffs and ratio at code 8, the bias block's currents, references and power-on pulse, the DDA's gain, phase margin and supply rejection, and the comparator's trips, hysteresis, delay and ripple edges |

Every whole-channel bench that starts from an operating point finds it by Newton's method from
nodesets that `tools/make_nodesets.py` generates from settled operating points at the three
corners, at tt 0.1 V either side of 3.3 V and at the six crossings (`make nodesets`). Each node's
nodeset follows the supply, the process and the passives, fitted to those states, and the code
pins bit by bit; the generator checks that Newton's method converges from the written file at all
nine corners and crossings, and at every threshold code at tt, ss_cold and ff_hot with the spike
pin low.
A nodeset only sets where Newton's method starts, so every figure rests on the circuit's own DC
solution, with the electrode at its DC level. Each bench prints `electrode_uv`, how far the
recording electrode sits from its DC level, and stops without figures above 1 uV, which a state
from ngspice's transient fallback cannot meet. The failure note on the operating point records the
methods that failed before.

The stability bench breaks the preamplifier's loop inside its schematic core (`preamp_core`),
because the extracted cell has no node where the loop could be broken. Its margins for the
preamplifier are therefore schematic figures, and the extracted cell's closed-loop response is
checked for peaking by `preamp_layout`.

The spike counter, `measure/count_spikes.py`, is the post script of detect, trim_search, function, startup,
restart and the recovery benches (several times, with `--name`, for their windows). It reads the spike pin and a marker of the known spike starts from the waveform that the
deck writes. A pulse counts as a detection when it rises within 0.6 ms of a spike's start, and
every other pulse, or a second pulse in the same window, is false. A missing, garbled or
truncated waveform is an error, never a count of zero.
