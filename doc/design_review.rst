Design review
=============

The plan of the channel was reviewed before any circuit was drawn. The reviewers worked concrete
cases through the plan by hand arithmetic and reported only the faults that they could show. A
second reading of the plan later added two cases (10 and 11). Every fault below was fixed in the
plan or in the first circuits, and each one is covered by a bench of the sign-off configuration
``signoff/spike_channel.toml``. The figures that these benches print are listed in the README with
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
     - ``threshold`` prints ``resting`` (the number of bisection steps in which the output was high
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
     - ``psrr`` prints ``psr_cmp_100k_db``, which reads 32 dB at tt, so this case is still open.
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
       with no fixed part. The upper trip is th x 0.75 mV and the lower trip 1.5 mV below it.
     - ``comparator`` prints the trips at codes 0, 8 and 15 (``trip_up_code0_mv`` and the rest).
