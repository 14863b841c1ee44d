// spike_channel model bench

`timescale 1ns/1ps

module spike_channel_tb;
  import spike_channel_math::*;

  localparam real STEP = 1e-6;
  localparam real VDD = 3.3;
  localparam real SINE_V = 10e-6;
  localparam real SETTLED_S = 5e-3;
  localparam real MEASURE_S = 2e-3;
  localparam int THRESHOLD = 8;
  localparam real TRAIN_START_S = 4e-3;
  localparam real SPACING_S = 2e-3;
  localparam int SPIKES = 5;
  localparam real COUNT_FROM_S = 3e-3;
  localparam real TRAIN_END_S = 14e-3;
  localparam real HELD_F_LOW_HZ = 1e-3;

  spike_channel_params reader();

  real vdd = 0.0, vss = 0.0, iref = 0.0;
  real sine_v = 0.0, zero = 0.0;
  real train_v;
  logic [3:0] cut = 4'd0, unused_threshold = 4'd15, threshold = THRESHOLD;
  logic sine_spike, train_spike, mark;
  int failures = 0;
  real train_uv = 80.0;
  int expect_detected = SPIKES;
  string wave_path = "spike_channel_tb_wave.txt";

  // Channel under a sine
  spike_channel #(.STEP(STEP)) dut_sine (
    .inp(sine_v), .inn(zero), .iref(iref),
    .cs3(cut[3]), .cs2(cut[2]), .cs1(cut[1]), .cs0(cut[0]),
    .cf3(cut[3]), .cf2(cut[2]), .cf1(cut[1]), .cf0(cut[0]),
    .th3(unused_threshold[3]), .th2(unused_threshold[2]), .th1(unused_threshold[1]), .th0(unused_threshold[0]),
    .spike(sine_spike), .vdd(vdd), .vss(vss));

  // Channel under a spike train
  spike_channel #(.STEP(STEP)) dut_train (
    .inp(train_v), .inn(zero), .iref(iref),
    .cs3(cut[3]), .cs2(cut[2]), .cs1(cut[1]), .cs0(cut[0]),
    .cf3(cut[3]), .cf2(cut[2]), .cf1(cut[1]), .cf0(cut[0]),
    .th3(threshold[3]), .th2(threshold[2]), .th1(threshold[1]), .th0(threshold[0]),
    .spike(train_spike), .vdd(vdd), .vss(vss));

  real train_amplitude_v = 0.0;

  spike_channel_train #(.STEP(STEP)) train (
    .tick(dut_train.tick), .amplitude_v(train_amplitude_v), .first_s(TRAIN_START_S),
    .spacing_s(SPACING_S), .count(SPIKES), .v(train_v), .mark(mark));

  spike_channel_wave wave (.spike(train_spike), .mark(mark), .vdd(vdd));

  // Stand-alone comparator
  logic comparator_tick = 0;
  real comparator_in = 0.0, comparator_vcm = 0.0, unit = 1.0;
  logic comparator_out;

  always #(STEP * 0.5e9) comparator_tick = ~comparator_tick;

  spike_channel_comparator comparator (
    .tick(comparator_tick), .powered(1'b1), .in(comparator_in), .vcm(comparator_vcm), .k(unit),
    .th(threshold), .trip_zero_v(reader.trip_zero_v), .trip_step_v(reader.trip_step_v),
    .hysteresis_v(reader.hysteresis_v), .delay_s(reader.cmp_delay_s), .out(comparator_out));

  // Stand-alone preamplifier, its high-pass slowed so that a clamped level holds still
  logic preamp_por = 1;
  real preamp_in = 0.0, preamp_vcm = 0.0, preamp_rail = VDD, preamp_out;

  spike_channel_preamp #(.STEP(STEP)) preamp (
    .tick(comparator_tick), .powered(1'b1), .por(preamp_por),
    .inp(preamp_in), .inn(zero), .vcm(preamp_vcm), .vdd(preamp_rail), .vss(zero),
    .gain(reader.pre_gain), .f_low_hz(HELD_F_LOW_HZ), .f_high_hz(reader.pre_f_high_hz), .noise_v_rthz(zero),
    .clamp_edge_v(reader.clamp_edge_v), .clamp_tau_s(reader.clamp_tau_s),
    .clamp_slew_v_s(reader.clamp_slew_v_s), .out(preamp_out));

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real first_order(real f, real fc);
    return 1.0 / $sqrt(1.0 + (f / fc) ** 2);
  endfunction

  // Gain of the blocks' first-order sections at one frequency
  function automatic real predicted_gain(real f, real slow_hz, real fast_hz);
    real high_pass, difference;
    high_pass = (f / reader.pre_f_low_hz) * first_order(f, reader.pre_f_low_hz);
    difference = f * (1.0 / slow_hz - 1.0 / fast_hz) * first_order(f, slow_hz) * first_order(f, fast_hz);
    return -reader.pre_gain * high_pass * first_order(f, reader.pre_f_high_hz)
           * difference * reader.dda_gain * first_order(f, reader.dda_f_hz);
  endfunction

  task automatic record(string name, bit passed, string detail);
    $display("%s %s: %s", passed ? "PASS" : "FAIL", name, detail);
    if (!passed) failures++;
  endtask

  // Check the gain at the band centre
  task automatic check_band_centre();
    real slow_hz, fast_hz, f, gain, centre, expected, measured, error;
    real t, start_s, reference_sin, reference_cos, y;
    real sum_y, sum_sin, sum_cos, sum_y_sin, sum_y_cos, sum_sin2, sum_cos2;
    real in_phase, quadrature;
    int samples, taken;

    // Find the peak on a fine log grid
    slow_hz = reader.slow_fc_hz * (8 + cut) / (8 + reader.code);
    fast_hz = reader.fast_fc_hz * (8 + cut) / (8 + reader.code);
    centre = 10.0;
    expected = 0.0;
    for (int index = 0; index <= 24000; index++) begin
      f = 10.0 * 10.0 ** (index / 4000.0);
      gain = predicted_gain(f, slow_hz, fast_hz);
      if (gain > expected) begin
        expected = gain;
        centre = f;
      end
    end
    $display("band centre %.1f Hz, predicted gain %.3f", centre, expected);

    // Drive the sine and wait for the power-on to settle
    start_s = now_s();
    samples = $rtoi($ceil(MEASURE_S * centre) / (centre * STEP) + 0.5);
    sum_y = 0.0;
    sum_sin = 0.0;
    sum_cos = 0.0;
    sum_y_sin = 0.0;
    sum_y_cos = 0.0;
    sum_sin2 = 0.0;
    sum_cos2 = 0.0;
    taken = 0;
    while (taken < samples) begin
      @(negedge dut_sine.tick);
      t = now_s();
      sine_v = SINE_V * $sin(2.0 * PI * centre * (t - start_s));

      // Correlate the DDA output with the drive
      if (t >= SETTLED_S) begin
        reference_sin = $sin(2.0 * PI * centre * (t - start_s));
        reference_cos = $cos(2.0 * PI * centre * (t - start_s));
        y = dut_sine.dda_out - dut_sine.vcm_out;
        sum_y += y;
        sum_sin += reference_sin;
        sum_cos += reference_cos;
        sum_y_sin += y * reference_sin;
        sum_y_cos += y * reference_cos;
        sum_sin2 += reference_sin ** 2;
        sum_cos2 += reference_cos ** 2;
        taken++;
      end
    end
    sine_v = 0.0;

    in_phase = (sum_y_sin - sum_y * sum_sin / samples) / sum_sin2;
    quadrature = (sum_y_cos - sum_y * sum_cos / samples) / sum_cos2;
    measured = $sqrt(in_phase ** 2 + quadrature ** 2) / SINE_V;
    error = measured / expected - 1.0;
    record("band_centre_gain", absolute(error) <= 0.01,
           $sformatf("%.1f Hz, measured %.4f, predicted %.4f, error %.3f %%", centre, measured, expected, 100.0 * error));
  endtask

  // Check the trip and release of the stand-alone comparator
  task automatic check_comparator();
    real trip, release_v, rate, top, rise_v, fall_v;
    bit rose, fell;
    int steps;

    trip = reader.trip_zero_v + THRESHOLD * reader.trip_step_v;
    release_v = trip - reader.hysteresis_v;
    comparator_vcm = reader.vcm_out_v;

    // Ramp slowly against the delay, up then down
    rate = 2e-3 * trip / (reader.cmp_delay_s > STEP ? reader.cmp_delay_s : STEP);
    top = 1.5 * trip;
    steps = $rtoi($ceil(top / (rate * STEP)));
    rose = 0;
    fell = 0;
    for (int index = 0; index <= 2 * steps; index++) begin
      @(negedge comparator_tick);
      comparator_in = comparator_vcm + rate * STEP * (index <= steps ? index : 2 * steps - index);
      if (comparator_out && !rose) begin
        rose = 1;
        rise_v = comparator_in - comparator_vcm;
      end
      if (rose && !comparator_out && !fell) begin
        fell = 1;
        fall_v = comparator_in - comparator_vcm;
      end
    end

    if (rose)
      record("comparator_trip", absolute(rise_v / trip - 1.0) <= 0.02,
             $sformatf("code %0d, rises at %.4f mV, expected %.4f mV", THRESHOLD, 1e3 * rise_v, 1e3 * trip));
    else
      record("comparator_trip", 0, $sformatf("code %0d, never rises on a ramp to %.4f mV", THRESHOLD, 1e3 * top));
    if (fell)
      record("comparator_release", absolute(fall_v / release_v - 1.0) <= 0.02,
             $sformatf("code %0d, falls at %.4f mV, expected %.4f mV", THRESHOLD, 1e3 * fall_v, 1e3 * release_v));
    else
      record("comparator_release", 0, $sformatf("code %0d, never falls on the ramp down", THRESHOLD));
  endtask

  // Check that the clamp passes a small step, slews a large one down and holds it at the edge
  task automatic check_clamp();
    real edge_v, slew, tau, target, passed, start, rate, held;
    int rise_steps, rate_steps, hold_steps;

    edge_v = reader.clamp_edge_v;
    slew = reader.clamp_slew_v_s;
    tau = reader.clamp_tau_s;
    preamp_vcm = reader.vcm_pre_v;
    rise_steps = $rtoi($ceil(20.0 / (2.0 * PI * reader.pre_f_high_hz * STEP)));
    rate_steps = 40;

    // Release the power-on pulse at rest
    repeat (10) @(negedge comparator_tick);
    preamp_por = 0;
    repeat (10) @(negedge comparator_tick);

    // Step to half the edge_v
    preamp_in = 0.5 * edge_v / reader.pre_gain;
    repeat (rise_steps) @(negedge comparator_tick);
    passed = preamp_out - preamp_vcm;
    record("clamp_small", absolute(passed / (0.5 * edge_v) - 1.0) <= 1e-4,
           $sformatf("%.4f mV at the output, expected %.4f mV", 1e3 * passed, 0.5e3 * edge_v));

    // Return to rest, then step far enough over the edge_v to slew through the rate window
    preamp_in = 0.0;
    repeat (rise_steps) @(negedge comparator_tick);
    target = edge_v + slew * (tau + (rise_steps + rate_steps + 20) * STEP);
    preamp_in = target / reader.pre_gain;
    repeat (rise_steps) @(negedge comparator_tick);
    start = preamp_out;
    repeat (rate_steps) @(negedge comparator_tick);
    rate = (start - preamp_out) / (rate_steps * STEP);
    record("clamp_slew", absolute(rate / slew - 1.0) <= 1e-3,
           $sformatf("falls at %.4f V/ms from %.4f mV, expected %.4f V/ms",
                     1e-3 * rate, 1e3 * (start - preamp_vcm), 1e-3 * slew));

    // Wait out the slew and thirty clamp time constants
    hold_steps = $rtoi($ceil((preamp_out - preamp_vcm - edge_v) / (slew * STEP) + 30.0 * tau / STEP));
    repeat (hold_steps) @(negedge comparator_tick);
    held = preamp_out - preamp_vcm;
    record("clamp_hold", absolute(held / edge_v - 1.0) <= 1e-3,
           $sformatf("%.4f mV at the output for a %.4f mV step, expected the edge %.4f mV",
                     1e3 * held, 1e3 * target, 1e3 * edge_v));
    preamp_in = 0.0;
  endtask

  // Count the train's pulses in their windows
  int detected = 0, false_pulses = 0;
  bit used [0:SPIKES-1];

  always @(posedge train_spike) if (now_s() >= COUNT_FROM_S && now_s() <= TRAIN_END_S) begin : count_pulse
    bit matched;
    matched = 0;
    for (int index = 0; index < SPIKES; index++) begin
      if (!matched && !used[index] && now_s() >= TRAIN_START_S + index * SPACING_S
          && now_s() <= TRAIN_START_S + index * SPACING_S + 0.6e-3) begin
        used[index] = 1;
        matched = 1;
        detected++;
      end
    end
    if (!matched) false_pulses++;
  end

  // Check the spike train and write its record
  task automatic check_train();
    wave.open(wave_path);
    #((COUNT_FROM_S - now_s()) * 1e9);
    if (train_spike) false_pulses++;
    #((TRAIN_END_S - now_s()) * 1e9);
    wave.close();
    $display("wave file=%s start_s=%.6e end_s=%.6e", wave_path, COUNT_FROM_S, TRAIN_END_S);
    record("spike_train", detected == expect_detected && false_pulses == 0,
           $sformatf("%.1f uV at the tissue, %0d of %0d detected (expected %0d), %0d false",
                     train_uv, detected, SPIKES, expect_detected, false_pulses));
  endtask

  initial begin
    void'($value$plusargs("wave=%s", wave_path));
    void'($value$plusargs("train_uv=%f", train_uv));
    void'($value$plusargs("expect_detected=%d", expect_detected));
    wait (reader.ready);

    // Take the cutoff code from the file
    if (reader.code != $floor(reader.code) || reader.code < 0 || reader.code > 15)
      $fatal(1, "the file's cutoff code %g is not a code from 0 to 15", reader.code);
    cut = $rtoi(reader.code);

    // Power up at once
    vdd = VDD;
    iref = reader.iref_a;
    train_amplitude_v = train_uv * 1e-6 * reader.electrode_gain;
    $display("spike_channel_tb: step %g s, cutoff code %0d, threshold code %0d", STEP, cut, THRESHOLD);

    fork
      check_band_centre();
      check_comparator();
      check_train();
      check_clamp();
    join

    if (failures > 0) $fatal(1, "spike_channel_tb: %0d check(s) FAIL", failures);
    $display("spike_channel_tb: every check PASS");
    $finish;
  end
endmodule


// Spike train with its marker

module spike_channel_train #(parameter real STEP = 1e-6) (
  input logic tick,
  input real amplitude_v, first_s, spacing_s,
  input int count,
  output real v,
  output logic mark
);
  import spike_channel_math::*;

  localparam real NEGATIVE_S = 0.25e-3;
  localparam real POSITIVE_S = 0.6e-3;
  localparam real MARK_S = 0.6e-3;

  real t, index, phase;

  initial begin
    v = 0.0;
    mark = 0;
  end

  // Shape a biphasic spike at each start
  always @(negedge tick) begin
    t = $realtime * 1e-9;
    index = $floor((t - first_s) / spacing_s + 1e-9);
    phase = t - first_s - index * spacing_s;
    if (index < 0 || index >= count) begin
      v = 0.0;
      mark = 0;
    end else begin
      if (phase < NEGATIVE_S) v = -amplitude_v * $sin(PI * phase / NEGATIVE_S);
      else if (phase < NEGATIVE_S + POSITIVE_S) v = 0.4 * amplitude_v * $sin(PI * (phase - NEGATIVE_S) / POSITIVE_S);
      else v = 0.0;
      mark = phase < MARK_S;
    end
  end
endmodule


// Compact spike-pin record

module spike_channel_wave (
  input logic spike, mark,
  input real vdd
);
  int file = 0;
  real spike_v = 0.0, mark_v = 0.0;

  task automatic row();
    $fdisplay(file, "%.9e %.6e %.6e", $realtime * 1e-9, spike_v, mark_v);
  endtask

  function automatic real spike_level();
    return spike === 1'b1 ? vdd : 0.0;
  endfunction

  function automatic real mark_level();
    return mark === 1'b1 ? 1.0 : 0.0;
  endfunction

  task automatic open(string path);
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write the record '%s'", path);
    $fdisplay(file, "time v(spike) v(mark)");
    spike_v = spike_level();
    mark_v = mark_level();
    row();
  endtask

  task automatic close();
    row();
    $fclose(file);
    file = 0;
  endtask

  // Write the levels just before and just after each change, at the change's time
  always @(spike, mark) if (file != 0 && (spike_level() != spike_v || mark_level() != mark_v)) begin
    row();
    spike_v = spike_level();
    mark_v = mark_level();
    row();
  end
endmodule
