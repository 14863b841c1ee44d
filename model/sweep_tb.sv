// spike_channel model frequency sweep

`timescale 1ns/1ps

module sweep_tb;
  import spike_channel_math::*;

  localparam real STEP = 1e-6;
  localparam real VDD = 3.3;
  localparam real AMPLITUDE_V = 10e-6;
  localparam real SETTLE_S = 2e-3;
  localparam real SETTLE_PERIODS = 3.0;
  localparam real MEASURE_S = 1e-3;

  real vdd = VDD, vss = 0.0, iref = 0.0;
  real inp = 0.0, inn = 0.0;
  logic [3:0] cut = 4'd0, threshold = 4'd15;
  logic spike;

  spike_channel #(.STEP(STEP)) dut (
    .inp(inp), .inn(inn), .iref(iref),
    .cs3(cut[3]), .cs2(cut[2]), .cs1(cut[1]), .cs0(cut[0]),
    .cf3(cut[3]), .cf2(cut[2]), .cf1(cut[1]), .cf0(cut[0]),
    .th3(threshold[3]), .th2(threshold[2]), .th1(threshold[1]), .th0(threshold[0]),
    .spike(spike), .vdd(vdd), .vss(vss));

  // Measure the gain at one frequency
  task automatic measure(real f, output real gain);
    real start_s, t, phase, y, reference_sin, reference_cos;
    real sum_y, sum_sin, sum_cos, sum_y_sin, sum_y_cos, sum_sin2, sum_cos2;
    real in_phase, quadrature;
    int settle_steps, samples;

    // Settle longer below 1.5 kHz, where the input high-pass rings for many periods
    settle_steps = $rtoi($ceil((SETTLE_PERIODS / f > SETTLE_S ? SETTLE_PERIODS / f : SETTLE_S) / STEP));
    samples = $rtoi($ceil(MEASURE_S * f) / (f * STEP) + 0.5);
    sum_y = 0.0;
    sum_sin = 0.0;
    sum_cos = 0.0;
    sum_y_sin = 0.0;
    sum_y_cos = 0.0;
    sum_sin2 = 0.0;
    sum_cos2 = 0.0;

    // Start the sine at zero phase, settle, then correlate
    start_s = $realtime * 1e-9;
    for (int index = 0; index < settle_steps + samples; index++) begin
      @(negedge dut.tick);
      t = $realtime * 1e-9;
      phase = 2.0 * PI * f * (t - start_s);
      inp = AMPLITUDE_V * $sin(phase);
      if (index >= settle_steps) begin
        reference_sin = $sin(phase);
        reference_cos = $cos(phase);
        y = dut.dda_out - dut.vcm_out;
        sum_y += y;
        sum_sin += reference_sin;
        sum_cos += reference_cos;
        sum_y_sin += y * reference_sin;
        sum_y_cos += y * reference_cos;
        sum_sin2 += reference_sin ** 2;
        sum_cos2 += reference_cos ** 2;
      end
    end

    in_phase = (sum_y_sin - sum_y * sum_sin / samples) / sum_sin2;
    quadrature = (sum_y_cos - sum_y * sum_cos / samples) / sum_cos2;
    gain = $sqrt(in_phase ** 2 + quadrature ** 2) / AMPLITUDE_V;
  endtask

  // Step the pins after the power-on pulse and report pre_out a hold time later
  task automatic step_response(real step_v, real hold_s);
    int hold_steps;

    hold_steps = $rtoi(hold_s / STEP + 0.5);
    repeat ($rtoi(SETTLE_S / STEP)) @(negedge dut.tick);
    $display("sweep_tb: step %g s, %g V at the pins, pre_out after %0d steps", STEP, step_v, hold_steps);
    inp = step_v;
    repeat (hold_steps) @(negedge dut.tick);
    $display("step pre_mv=%.6e", 1e3 * (dut.pre_out - dut.vcm_pre));
  endtask

  initial begin
    real fstart, fstop, f, gain, code, step_v, hold_s;
    int per_decade, points;

    // Step instead of sweeping when asked
    if ($value$plusargs("step_v=%f", step_v)) begin
      if (!$value$plusargs("hold_s=%f", hold_s)) $fatal(1, "sweep_tb needs +hold_s=S with +step_v");
      if (!(hold_s > 0.0)) $fatal(1, "sweep_tb: hold time %g s is not positive", hold_s);
      wait (dut.p.ready);
      iref = dut.p.iref_a;
      @(negedge dut.por);
      step_response(step_v, hold_s);
      $finish;
    end

    // Read the sweep's plusargs
    if (!$value$plusargs("fstart=%f", fstart)) $fatal(1, "sweep_tb needs +fstart=HZ");
    if (!$value$plusargs("fstop=%f", fstop)) $fatal(1, "sweep_tb needs +fstop=HZ");
    if (!$value$plusargs("per_decade=%d", per_decade)) $fatal(1, "sweep_tb needs +per_decade=N");
    if (!(fstart > 0.0 && fstop >= fstart && per_decade > 0))
      $fatal(1, "sweep_tb: fstart %g, fstop %g and per_decade %0d do not make a sweep", fstart, fstop, per_decade);
    if (fstop * STEP >= 0.5)
      $fatal(1, "sweep_tb: %g Hz is not below the Nyquist frequency of the %g s step", fstop, STEP);

    // Take the cutoff code from the plusarg or the file
    wait (dut.p.ready);
    code = dut.p.code;
    void'($value$plusargs("code=%f", code));
    if (code != $floor(code) || code < 0 || code > 15)
      $fatal(1, "sweep_tb: cutoff code %g is not a code from 0 to 15", code);
    cut = $rtoi(code);
    iref = dut.p.iref_a;

    // Wait for the power-on pulse to end
    @(negedge dut.por);
    points = $rtoi($floor(per_decade * $log10(fstop / fstart) + 1e-6)) + 1;
    $display("sweep_tb: step %g s, cutoff code %0d, %0d points from %g to %g Hz", STEP, cut, points, fstart, fstop);

    for (int index = 0; index < points; index++) begin
      f = fstart * 10.0 ** (index / real'(per_decade));
      measure(f, gain);
      $display("sweep f_hz=%.6e gain=%.6e", f, gain);
    end
    $finish;
  end
endmodule
