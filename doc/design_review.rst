Design review
=============

The plan of the channel was reviewed before any circuit was drawn. The reviewers worked concrete
cases through the plan by hand arithmetic and reported only the faults that they could show. A
second reading of the plan later added two cases (10 and 11), and a review of the first circuits
added cases 12 to 24, in the second table. A review of the channel with its corners closed added
cases 25 to 29, in the third table, the work on the recovery scheme added cases 30 to 35, in
the fourth, the work on the start, the trim and CI's time added cases 36 to 40, in the fifth, and the plan beyond the specification and the trim's margin added cases 41 to 47, in the sixth. Every fault of the first two tables was fixed in the plan or in the circuits, or is
open in ``signoff/pending``, and each one is covered by a bench of the sign-off configuration
``signoff/spike_channel.toml``. Cases 25 and 26 are mended by the preamplifier's output clamp and
covered by the recovery benches. Case 28 has a trim procedure that the trim_search bench runs on the nominal part, and
case 29 a stated wait covered by the code_step bench; what stays open is listed in
``signoff/pending``. The figures that these benches print are listed in the README with
the run that made them. Where a bench gives no figure at a corner, or a figure misses, the row is
open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Threshold levels were referred to the input by the gain for a steady 2.73 kHz sine (192).
       The 80 uV biphasic spike peaks at only about 10 mV at the DDA output, so the offset budget
       was 27 uV at the input against the 20 uV sigma of the specification.
     - Blocks threshold_spread
     - Every threshold figure is referred to the input by the spike gain. The offset budget at the
       DDA output is 2.1 mV sigma (sections 0.25 mV each, DDA 0.3 mV, comparator 1 mV, threshold
       generator 0.3 mV).
     - ``threshold`` at tt, 40 fixed seeds (``input_uv``). ``function`` prints the spike's peak at
       the DDA output (``dda_peak_mv``).
   * - 2
     - With a 6 mV trip and 3.5 mV of offset sigma, about 3% of samples rest above the trip. Such a
       sample reads a tiny, false threshold, because the spike's negative lobe pulls the output low
       and it rises again inside the window.
     - Makes threshold_spread invalid
     - The threshold bench runs at threshold code 15. A sample whose spike output is high before
       the spike prints no threshold, so the row cannot pass on it.
     - ``threshold`` prints ``resting`` (the number of search steps in which the output was high
       before the spike) for each sample.
   * - 3
     - Noise at the 8 uVrms limit gives 1.3 mVrms in band and up to 2 mVrms at the DDA output
       through the 1/f skirt of the difference of low-pass filters. Against a 6 mV trip that is
       0.2 to 1 false pulse in each 20 ms record.
     - Puts detect_count and detect_false at risk
     - The detect bench injects the channel's own noise, sized by a ``.noise`` run in the same deck.
       The preamplifier is designed for 5 uVrms, the upper trip sits near 6 mV with 1.5 mV of
       hysteresis, and the DDA's closed-loop bandwidth is near 10 kHz.
     - ``detect`` at every corner, printing ``noise_in_uvrms``, ``injected_uvrms`` and
       ``dda_noise_mvrms``.
   * - 4
     - A 0.5 uA section tail into 20 pF gives 49 kHz, not 1.55 kHz. Code 0 gave no tail current,
       which floats the 20 pF output and rails the DDA.
     - Blocks band_centre
     - The tails are 15.7 nA (slow) and 48 nA (fast) at the nominal code. Each scaler gives
       (8 + code) units, so code 0 is half the nominal current.
     - ``lpf`` at codes 0, 8 and 15 (``fc_slow_code8_hz``, ``itail_slow_code8_na`` and the rest).
   * - 5
     - The pseudo-resistors settle logarithmically after power-up. While they carry the settling
       current the preamplifier's low corner is still near 2 kHz 8 ms later, so the start-up spike
       is lost.
     - Blocks startup_count
     - Fast-settle switches short both pseudo-resistors while the power-on pulse (about 2 ms) is
       high.
     - ``startup`` at every corner, printing ``por_end_ms`` and ``dda_peak_mv``.
   * - 6
     - A search over both cutoff codes on their own finds ties with a cutoff ratio near 1.7, which
       halves the spike peak or inverts the band-pass. The band row then passes while the channel
       detects nothing.
     - Blocks detection at the shipped codes
     - The band bench searches one common code for both sections.
     - ``band`` at every corner, printing ``code_chosen``, ``cutoff_ratio`` and ``dog_peak_gain``.
   * - 7
     - Supply rejection was budgeted at 1 kHz only. A Miller DDA with a PMOS output device passes a
       5 ns supply edge at about 0 dB, a 25 mV excursion against a 6 mV trip.
     - Blocks detect_false
     - At least 40 dB from vdd to the comparator's differential input at 100 kHz. The DDA's output
       device is an NMOS referred to vss, and the threshold node is built on vcm_out.
     - ``psrr`` prints ``psr_cmp_100k_db``, held by the row ``comparator_ripple`` (case 17).
       ``detect`` runs with the ripple at every corner.
   * - 8
     - A 15 kHz closed-loop bandwidth of the preamplifier loses 0.46 dB at 5 kHz, and each fF of
       wiring across Cf costs another 0.09 dB.
     - Costs margin on preamp_gain_min
     - Closed-loop bandwidth of at least 25 kHz at ss_cold, a Cf unit of at least 100 fF, and a
       short V- net.
     - ``preamp_ac`` at every corner, printing ``f_high_hz``. The extracted run comes with the
       layout.
   * - 9
     - The DDA's gain is 4 gm1/gm2, and two separate weak-inversion tails mismatch by about 3.6%
       sigma.
     - Minor
     - Both tails come from one common-centroid mirror of repeated units.
     - ``threshold`` prints ``dda_gain`` for each sample.
   * - 10
     - With a single vcm of about 1.4 Mohm that also takes the DDA's feedback divider, the preamp
       output follows vcm while the power-on pulse is high, and the DDA drives about 2 times the
       vcm movement back into vcm through the divider. The loop gain near 2.7 kHz is about 7, in
       phase, so vcm oscillates and the preamp's input node holds a random level when the
       switches open.
     - Blocks startup_count
     - The preamplifier and the output side have separate references. vcm_pre (1 uA into about
       1.4 Mohm) feeds only the preamplifier. vcm_out (3.9 uA into about 356 kohm) takes the DDA
       divider and the threshold resistor, and no path leads from it back to the preamplifier.
     - ``stability`` prints the preamplifier's margin with the power-on pulse held high
       (``pm_pre_por_deg``). ``startup`` covers the settled state after the pulse.
   * - 11
     - The threshold scaler had two definitions: (8 + code) units, and 0.75 mV per step with a
       6.5 mV trip at code 8. Keeping the 6.5 mV trip with (8 + code) units gives 0.36 mV steps and
       a trim range of only -2.9 to +2.5 mV, which cannot bring a 3-sigma part back into range.
     - Blocks trimming of in-spec parts
     - The threshold scaler gives code units of 20 nA into a 37.5 kohm resistor, 0.75 mV each,
       and one more unit is always on (case 18). The upper trip is (th + 1) x 0.75 mV and the lower
       trip about 1.5 mV below it. Since case 23 the resistor is 40 kohm, 0.8 mV a code.
     - ``comparator`` prints the trips at codes 0, 8 and 15 (``trip_up_code0_mv`` and the rest).

Second round
------------

The first circuits were read as netlists and benches, and the whole channel's operating point was
run at each corner, with ideal stand-ins in copies of the netlist only to locate causes. The
stand-ins are not fixes, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The comparator's hysteresis sink was steered by its output inverters. That loop folds
       Newton's stepping path: tied off, ff_hot converged; kept, ss_cold never did, and the state
       found lay 5.6 to 6.6 mV outside the hysteresis window.
     - Blocks every row at ff_hot
     - The sink is steered by a small NMOS pair whose gates are the first stage's two outputs, with
       no inverter in the loop. About 1.55 mV of hysteresis at tt, 0.86 mV offset sigma.
     - ``threshold`` prints each sample's ``hysteresis_mv``, held by the row
       ``threshold_hysteresis`` (at least 0.5 mV in all 40 samples). ``comparator`` prints the trips
       at codes 0, 8 and 15 at each corner.
   * - 13
     - The diode pseudo-resistors conducted 3.5e-15 S at ss_cold and 4e-12 S at ff_hot, so at
       ss_cold the input nodes were held below the solver's current tolerance.
     - Blocks every row at ss_cold
     - One weak-inversion NMOS a side, its gate a replica Vgs above vcm_pre, about 2e-11 S at every
       corner.
     - ``preamp_ac`` prints ``f_low_hz`` at each corner; ``preamp`` prints the pseudo-resistors'
       share of the noise (``pseudo_resistor_uvrms``).
   * - 14
     - The power-on ramp had no discharge, so gmin shunts held it low in mid-stepping and a supply
       dip never re-armed the pulse.
     - Blocks start-up after a dip
     - A supply detector (two PMOS drops into a sink, a weak inverter) discharges the ramp while
       vdd is low.
     - ``restart``: a second power-up 1 ms after the first and a dip to 1.8 V for 100 us, one
       spike detected after each (rows ``restart_cycle_count``, ``restart_dip_count`` and their
       false-pulse rows). ``bias`` prints each re-armed pulse.
   * - 15
     - The detect bench's noise analysis failed, the noise parameter got no value, and the record
       ran with 2.4e-11 uVrms of injected noise.
     - Makes detect invalid
     - The noise analysis runs on the settled operating point with the ripple off. A failed
       analysis voids the run, and an injected rms more than 20% off the sized value prints no
       figure.
     - ``detect`` prints ``noise_in_uvrms``, ``injected_uvrms`` and ``injected_ratio`` at each
       corner.
   * - 16
     - The 10 ms pseudo-transient left the electrode unsettled, so the DDA output rested 2.3 mV up
       and drifted. A false pulse appeared on a spike's second bump.
     - Puts detect_false at risk
     - Every bench starts from a true operating point by Newton's method from generated nodesets,
       and stops without figures unless the electrode sits within 1 uV of its DC level.
     - Every channel bench prints ``electrode_uv``. ``function`` and ``detect`` print
       ``dda_rest_shift_mv`` (row ``function_rest``, at most 0.3 mV), and ``detect`` prints the
       highest DDA output outside the windows against the trip (``outside_margin_mv``).
   * - 17
     - vcm_out carried vdd ripple to the threshold node faster than the DDA output followed it:
       32.2 dB at 100 kHz against 1.62 mV of hysteresis.
     - Puts detect_false at risk
     - Cascoded mirror outputs, short vcm mirror devices, 20.6 pF on vcm_out, and an RC filter on
       the mirror gates against ripple that the reference brings from vdd.
     - ``psrr`` prints ``psr_cmp_100k_db`` with the reference fed from vdd through its source's
       impedance; row ``comparator_ripple``, at least 40 dB at every corner.
   * - 18
     - At threshold code 0 the output rested high (trip -1.64 mV at tt). Requiring every sample to
       rest low at code 0 would need a 2.5 mV offset and lose the downward trim.
     - Trim range
     - One always-on 20 nA unit, so the trip is (code + 1) x 0.8 mV (0.75 mV until case 23). At ff_hot the output still
       powered up high at code 0, because the fast fall of the power-on pulse left the reset
       switches' charge on Cf and the preamplifier output relaxed upward for 4 ms. The pulse now
       falls through a 31 nA limit into 1 pF, in about 100 us.
     - ``trim`` judges code 0 by a power-up transient (rows ``trim_code0``, ``trim_code0_rest`` and
       ``trim_code15``); ``threshold`` prints each sample's ``lowest_low_code``.
   * - 19
     - The planted fault first proposed for the model (a slow-section capacitor unit missing) is
       caught neither by band, whose code search absorbs it, nor by the model's agreement row.
     - Fault would pass unseen
     - Aim the model fault at a short row that it breaks (function), and print the moved figure.
     - The planted fault ``slow_scaler_gate`` (the slow scaler's always-on units on the fast
       mirror's gate line) must fail ``function_count``; the ``model`` bench prints
       ``slow_fc_hz`` and ``cutoff_ratio``, which it moves.
   * - 20
     - Copying the fast section's devices three times to fix the cutoff ratio loads its output and
       mirror node. Cf in the middle of the capacitor array puts 3 to 6 fF across it.
     - Costs margin on detection and gain
     - The ratio is set by the fast division leg's current. Cf sits on the array's edge next to the
       OTA with a grounded shield.
     - ``band`` prints ``cutoff_ratio`` and ``dog_peak_gain``; ``preamp_layout`` prints the
       extracted capacitance across Cf (``cf_wire_ff``).
   * - 21
     - With the three causes above fixed, Newton's method from scratch still failed at ss_cold:
       gmin stepping starves the nanoampere chains and the DDA output rails.
     - Blocks corner figures
     - Nodesets that follow the supply and the code pins, generated from a settled operating
       point by ``tools/make_nodesets.py``. Newton's method then converges with no stepping. Each
       bit's step is measured at all three corners, because a code switch's node moves from a rail
       to a signal level (code 15 at ss_cold failed with steps scaled from tt).
     - Every channel bench at every corner, code and sample, printing ``electrode_uv``.

   * - 22
     - Channel transients stopped with 'timestep too small' on vdd whenever the comparator
       switched in an unlucky step: 13 of 40 threshold samples, detect at ss_cold, restart at tt,
       and later power-ups in trim and restart. The first stage's output carried about 20 fF and
       swung into its tail within a few steps.
     - Voids rows at some corners and samples
     - 100 fF of cap_cmim on the first stage's output, and an NMOS clamp from that node to the
       mirror's diode node that holds it about one Vt above the diode (1.73 V at ss_cold, tail at
       2.6 V). Option changes (chgtol, trtol, vntol, itl4, smaller step limits) only moved the
       stops. The last stops came as the second stage's output began to slew, so it carries
       100 fF too. The whole run on commit 2ee7c24 had no stop; the cause inside ngspice is not
       known, so the item stays in ``signoff/pending``.
     - Every channel transient at every corner and sample. The failure note on the supply node
       gives the counts of stops for each change.
   * - 23
     - Codes 0 and 15 must bracket the trip at code 8 plus and minus three sigma of the trip
       spread at the DDA output (5.40 mV). With 0.76 mV a code, code 15 reached 12.21 mV against
       12.27 mV at tt.
     - Trim range
     - The threshold resistor is 40 kohm, about 0.8 mV a code (0.815, 7.342 and 13.051 mV at
       codes 0, 8 and 15 at tt).
     - ``trim`` at every corner; ``threshold`` prints the spread and each sample's
       ``lowest_low_code``.
   * - 24
     - The crossings of the corners (``make crossings``) found two operating points that fail:
       the function bench at ss, 3.6 V, 0 C, whose nodesets follow the supply alone and so start
       from the ff state, and the comparator's block bench at ff, 3.6 V, 0 C, which has no
       nodesets and relies on ngspice's fallback.
     - Crossing corners unchecked
     - Not mended yet; listed in ``signoff/pending`` under ``crossings``.
     - ``doc/crossings.md`` records every figure and failure of that run.

Third round
-----------

The channel at commit e0459b2, with every row met at three corners and the preamplifier drawn and
extracted, was read as netlists and benches. Each fault was then run on the whole channel with the
project's fixture, nodesets start and spike counter, changing only the stimulus or the electrode
lines. None of these runs is a bench of the sign-off yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - At power-up vn and vp rise about 1.47 V and kick each electrode by about 88 mV through Cin,
       which decays with the electrode's 100 Mohm and 170 pF (17 ms). The benches' electrodes are
       equal, so the kicks cancel. With a 176 pF reference electrode, six spikes from 8 ms gave 3
       detections and 5 false pulses at tt (3 and 4 at ss_cold), with the DDA output 10.7 mV over
       vcm_out at 8 ms. With 1.6 nF beside 10 Mohm the preamplifier sat at the rail past 19 ms.
     - Start-up fails with unmatched electrodes
     - An overload window on pre_out whose excess current flows into vn, so pre_out is held at
       about 0.12 V above vcm while the electrodes settle and the DDA output stays near vcm_out.
       The start-up time is 100 ms. A longer fast-settle phase was not needed.
     - ``recovery`` (176 pF reference) and ``recovery_large`` (1.6 nF beside 10 Mohm) at every
       corner: three spikes from 100 ms and every pulse from 100 ms on, after a power-up from
       0 V (rows ``recovery_start_*`` and ``recovery_large_*``).
   * - 26
     - Above vn the pseudo-resistor's source is vn and its Vgs stays at the replica's, so it
       carries at most about 0.5 pA and Cf relaxes at 2 to 5 mV/ms. A 10 mV electrode step drove
       pre_out about 0.94 V up; at ss_cold 2 of 20 spikes were detected and none after the step.
       At tt and ff_hot the output stayed in its swing and 20 of 20 were detected.
     - Blind for hundreds of milliseconds after an artefact at ss_cold
     - The same clamp pulls pre_out back within microseconds of the step. The pseudo-resistor
       was left one-sided (case 33).
     - ``recovery`` at every corner: a 10 mV fall and a 10 mV rise of the recording electrode
       with 5 ns edges, three spikes from 5 ms after each and every pulse from then on (rows
       ``recovery_fall_*`` and ``recovery_rise_*``).
   * - 27
     - The supply detector takes its current from iref, so a reference that loses compliance in a
       dip could leave the power-on pulse unarmed. Run with a reference that needs 0.2 to 0.4 V of
       compliance: the second power-up and the 1.8 V dip each re-armed the pulse (2.17 ms at tt,
       2.27 ms at ss_cold) and the next spike was detected.
     - Not shown
     - None needed at these corners.
     - That run only; ``restart`` covers the dip with the benches' reference.
   * - 28
     - The detect rows run the nominal part. At the DDA output the trip spreads with a sigma of
       1.80 mV, while an 80 uV spike peaks about 3.7 mV over the trip at code 8 and the highest
       excursion outside the windows lies 2.05 mV under it at ff_hot, so an untrimmed part misses
       or fires a few percent of the time.
     - The threshold code is a trim with no procedure
     - A trim procedure for the SoC in the datasheet and the integration guide: from code 15
       down, 100 us of wait and 20 ms of counting at each code, then the firing code plus 7, or
       code 5 where no code fires (case 47).
     - ``trim_search`` runs the procedure and the detect record on the nominal part at every
       corner; ``make trim-check`` (outside CI) runs it on the samples with the highest and the
       lowest trip of 40; its run is in ``doc/run_history.md``.
   * - 29
     - Each threshold unit returns its 20 nA through the threshold resistor into vcm_out, which
       moves about 7.25 mV a code with a 7.4 us time constant, while the DDA output follows only to
       about 10 kHz. A step of th from 8 to 5 leaves the DDA output millivolts over the new trip
       for some microseconds.
     - A false pulse at each code change
     - A settling time stated from a bench: the trim procedure ignores the pin for 100 us after a
       change. A complementary path was tried and not adopted (failure note on the code step).
     - ``code_step`` at every corner: no pulse in 2 ms after each step, and the DDA output within
       0.1 mV of its rest within 100 us (rows ``code_step_*``).

The same runs found the channel sound in these cases at three corners: spikes of 70 uV, narrow and
wide spikes, a positive-first spike, random intervals, supply ripple with noise, a 5 ms supply
ramp and a brown-out to 2.7 V each detected every spike with no false pulse. A 2 mV electrode step
gives one pulse of its own, and when it drives the output up that pulse can cover the next
spike's window (0.93 ms). 50 Hz hum of 1 mVpp at the electrode cost 1 of 10 spikes at tt and 3 at
ss_cold.

Fourth round
------------

The recovery scheme was built and run on copies of the working tree after commit 1df8f16. These
cases came up on the way, each with its failure note in ``doc/failures/``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - A reset that closes the fast-settle switches whenever pre_out leaves its window throws
       pre_out back across the window. With the 1.6 nF reference it repeated every 0.3 to 0.6 ms,
       the DDA output swung by up to 200 mV at each reset, and the transient stopped on one of
       the comparator's edges at 3.32 ms (tt, schematic preamplifier).
     - Start-up never quiet, transient stops
     - A clamp that holds pre_out at the window's edge instead of a reset.
     - ``recovery_large`` at every corner.
   * - 31
     - The clamp through the fast-settle switches could not turn them on at ss_cold, where the
       diode into their gate node left it near 2.0 V, and with two integrators in its loop it
       oscillated at ff_hot (pre_out 80 to 250 mV above vcm_pre, the DDA output -178 to +92 mV).
     - Start-up fails at ss_cold and ff_hot
     - The excess current flows into the feedback network through one NMOS, so Cf is the loop's
       only integrator (cases 32 and 34).
     - ``recovery`` and ``recovery_large`` at every corner.
   * - 32
     - With a 1 um by 1 um clamp device into vn, the preamplifier layout bench's operating point at
       ss_cold was reached only by ngspice's transient fallback, in a state that drew 9.30 uA
       against the settled 12.13 uA.
     - An unsettled start in a block bench
     - The clamp device was made 0.3 um by 4 um; case 34 replaced it.
     - ``signoff run signoff/preamp.toml``: the operating point converges by gmin stepping at every
       corner; by hand at ss_cold with vcm from 1.30 to 1.60 V.
   * - 33
     - After the clamp lets go, pre_out sits up to about 0.12 V above vcm and relaxes through the
       one-sided pseudo-resistor at 2 to 5 mV/ms, which moves the DDA output down by up to 2.05 mV
       for some milliseconds (ff_hot, 5 ms after the rise, in the recovery runs named in the
       README).
     - Less margin against the trip for a while after an overload
     - Not mended. A pseudo-resistor that conducts strongly on both sides would shorten it.
     - The recovery rows print the preamplifier and DDA levels before each counting window
       (``pre_*_mv``, ``dda_*_mv``).
   * - 34
     - A current into vn integrates on Cf, and the window pair's 1 uS put the clamp loop's
       crossover near 1.6 MHz, past the preamplifier's 32 kHz. In the drawn preamplifier the clamp
       oscillated (pre_out 70 to 121 mV above vcm_pre, the DDA output -24 to +31 mV), and the
       1.6 nF bench stopped at 5.17 ms at every corner.
     - Start-up fails in the drawn preamplifier
     - The excess flows into an NMOS diode of W/L 10, and a mirror sinks a fraction of it from vp
       (a hundredth at first, a five-hundredth after case 35).
     - ``clamp`` (pre_out 0.5 ms after a 10 mV fall, every corner, row ``clamp_level``, with the
       planted fault ``window_reference``), ``recovery`` and ``recovery_large``.
   * - 35
     - At rest the clamp's diode node sits about 0.1 V above vss, where the W/L 10 diode leaks
       nanoamperes at 70 C, and a W/L 0.1 mirror sank a hundredth of that from vp. Any DC current
       through the pseudo-resistors raises their conductance: at ff_hot the low corner rose to
       150 Hz and the lowest in-band gain fell to 39.13 dB. A dummy on vn made it worse.
     - Gain margin lost at ff_hot
     - XMclamp is W/L 0.02 (0.3 um by 15 um), a five-hundredth, with no dummy on vn: at ff_hot
       64 Hz and 39.85 dB, against about 25 Hz and 39.90 dB before the clamp.
     - ``preamp_ac`` and ``preamp_noise`` at every corner.

Fifth round
-----------

The start at the crossings, the start under an SoC's instance path, the trim and CI's time were
worked on after commit c2087f9. These cases came up on the way, each with its failure note in
``doc/failures/`` where it is a design failure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 36
     - The nodesets followed the supply alone, so a crossing whose supply belongs to another corner
       started from that corner's state: at ss 3.6 V 0 C the function bench reached its operating
       point only by ngspice's fallback, with the electrode 1543 uV off its level (commit 6aa2075).
     - A bench at a crossing starts unsettled
     - The nodesets are fitted to the supply, the process and the passives over the locked corners
       and the crossings, each crossing settled from its own process's corner.
     - The generator's check at all nine corners and crossings, and ``make crossings`` (36 runs,
       ``doc/crossings.md``).
   * - 37
     - The comparator's block bench fell back on ngspice's pseudo-transient in 2 and 3 of its five
       runs at tt and ss_cold (commit 2ee7c24). The DDA's block bench always took the
       pseudo-transient, whose state at 70 C drew up to 3% more current than the operating point.
     - Block figures from an unsettled start
     - Nodesets for each bench's rest state generated over every corner and crossing, the fallback
       switched off, and a check in each bench that its start holds still before any figure. Hand
       nodesets held at the corners but not in mismatch samples (failure note on block bench
       starts in samples).
     - ``comparator`` and ``dda`` at tt, ss_cold and ff_hot with mismatch samples (seed 7), and
       at the six crossings; the generator's own check at every corner, crossing and code.
   * - 38
     - An SoC simulates the channel under its own instance path, where the benches' nodesets do
       not apply; with nodesets renamed for the path but none on iref, Newton's method failed at
       ss_cold.
     - The SoC team cannot start the channel
     - ``make nodesets INSTANCE=... PINS="iref=..."`` and the README's section on simulating the
       channel in an SoC; a power-up from 0 V needs no nodesets.
     - ``soc_start`` (row ``soc_start_settled``) and ``startup``, both under ``xsoc.xchannel``,
       at every corner.
   * - 39
     - Threshold code edges of 5 or 10 ns stopped the code_step transient with 'timestep too
       small' on vdd.
     - A bench that cannot run
     - 20 ns edges on the code pins in the fixture.
     - ``code_step`` at every corner; the stop stays under ``transient_steps``.
   * - 40
     - CI took 234 CPU-minutes on the clamp's circuit, about 120 minutes on two cores. Each
       threshold sample ran seven transients of its bisection.
     - CI at its limit on a smaller machine
     - The threshold search aims at the grid point that the first stage's rise predicts and ends
       with a hit one grid step over a miss: 2 to 4 transients a sample, with the same thresholds
       in every sample compared.
     - Six samples at tt, old and new search, the same input_uv and hysteresis in each; the
       whole CI run's CPU time is in ``signoff/pending`` (``ci_time``).


Sixth round
-----------

The plan beyond the specification (room in the simulation, a 50 Hz notch mode, four channels on
one bias, the rest drawn) was read against the netlists, the kit's mismatch library and the
measured figures, and each case that a whole-channel run could show was run on commit ede5703
with the project's fixture, nodesets start and counter. Cases 42 to 46 belong to the notch mode
and the array, which are not built yet. Until they are, they stand in ``signoff/pending`` under
``notch`` and ``array``, and their tests are the rows that those parts bring.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 41
     - A channel transient evaluates about 490 PSP devices (217 in the extracted preamplifier,
       104 of them the input pair's 5 um fingers and dummies, 157 in bias, 70 in the DDA, 36 in
       the comparator, 12 in the sections), so CI took 158 to 178 CPU-minutes, about 90 minutes
       on two cores. Merging the schematic blocks' parallel units alone removes only about 100.
     - No room in CI for a mode
     - Identical units on the same four nets become one kit device with ``m``, whose mismatch
       sigma the kit divides by sqrt(m W L). The preamplifier is redrawn with fewer, wider
       fingers. Each block's simulated device count stands in the README.
     - The whole ``signoff run`` on a clone of commit 9fcdb2b: SIGNOFF PASS in 62 CPU-minutes,
       with the extracted preamplifier at 71 transistors; ``.ci/run`` on a clean clone of commit
       db319dc, SIGNOFF PASS in 58.8 CPU-minutes against 177.7 before; the README gives each bench's share, each block's device count and every row's
       figure before and after.
   * - 42
     - The NMOS pseudo-resistor saturates near 0.5 pA above vn and conducts exponentially below
       it, so 50 Hz hum rectifies: pre_out's mean rose 27.6, 29.3 and -2.3 mV with 2 mVpp at tt,
       ss_cold and ff_hot, and the crests reached the clamp's edge. 20 spikes in 40 ms gave 10, 8
       and 17 detections with 4 false pulses at each corner.
     - The notch mode's hum limit would be about 1.5 mVpp
     - Open: a pseudo-resistor that does not rectify, a higher window edge, or the notch inside
       the preamplifier's loop, chosen by simulation when the notch is built.
     - Open (``notch``): a hum-plus-spike record with 2 mVpp at every corner, and a row on
       pre_out's highest excursion against the clamp's edge.
   * - 43
     - Each DDA's 400 kohm feedback divider returns into vcm_out. An artefact that rails one
       channel's DDA of an array drives up to about 2 uA into a shared vcm_out of 357 kohm, and
       every other channel's trip moves ahead of its DDA output.
     - One artefact fires four channels
     - Open: each slice returns its divider and threshold resistor to a reference of its own.
     - Open (``array``): a row with a 10 mV artefact on one channel and spikes on the others, at
       every corner.
   * - 44
     - A slice draws 18.3 uA at tt and the core 6.6 uA with iref, 19.95 uA a channel for four,
       before any per-slice reference; a copy of today's vcm_out source in each slice makes it
       22.9 uA.
     - The array's current goal fails with its own fixes
     - Open: a per-slice reference of at most 1 uA and a smaller core vcm_out divider.
     - Open (``array``): the array's supply row at tt, at most 21 uA a channel.
   * - 45
     - Switching notch_en while recording steps the sections' input by up to about 73 mV with
       2 mVpp of hum, about 117 mV at the DDA output; enabling a notch whose tails were off lets
       its capacitors slew and settle over 6 to 13 ms.
     - False pulses at every mode change
     - Open: the notch stays biased while bypassed, and a wait after any change of notch_en or its
       code is stated from a bench.
     - Open (``notch``): a mode-change bench with hum at every corner.
   * - 46
     - At the ss hot crossing the notch's centre falls about 21%, so 60 Hz has no code within 8%.
     - Minor, 60 Hz mains at a crossing
     - Open: sixteen codes of about 5%, so 50 and 60 Hz each lie within 3% of a code at every
       corner and crossing.
     - Open (``notch``): the notch's code search at the corners and the crossings.
   * - 47
     - The trim margin was sized against detect's excursion outside the windows, which holds the
       spikes' second lobes. With no spikes noise reaches only about 2 mV, so a trimmed nominal
       part sat 1 mV over the second lobe: one false pulse at ff_hot.
     - False pulses at the trimmed code
     - Seven codes over the firing code, code 5 where none fires (failure note on the trim margin).
     - ``trim_search`` at every corner (rows ``trimmed_detect_*``); ``make trim-check``. Parts over
       about +2.2 sigma stay open (``trim_coverage``).

Not shown in this round: a reference electrode shared by four channels takes four power-up kicks
(about 0.30 V against 88 mV on each recording electrode), but the difference drives pre_out below
vcm_pre, where the pseudo-resistors conduct strongly. One channel with three more channels' Cin on
inn (30.6 pF to vcm_pre) detected 3 of 3 spikes from 100 ms with no false pulse at tt, ss_cold
and ff_hot. 20 mVpp of 50 Hz on the body gave 10 of 10 with no false pulse on one channel, with
matched electrodes and with a 176 pF reference (tt and ss_cold), because the non-inverting side is
bootstrapped through Cin.
