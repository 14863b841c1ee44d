// spike_channel detection record

`timescale 1ns/1ps

module detection_tb;
  localparam real STEP = 1e-6;
  localparam real VDD = 3.3;
  localparam int THRESHOLD = 8;
  localparam real FIRST_S = 4e-3;
  localparam real SPACING_S = 2e-3;
  localparam real COUNT_FROM_S = 3e-3;
  localparam int SEED = 1;

  real vdd = VDD, vss = 0.0, iref = 0.0, zero = 0.0;
  real train_v, amplitude_v = 0.0;
  logic [3:0] cut = 4'd0, threshold = THRESHOLD;
  logic spike, mark;
  int spikes = 200;

  spike_channel #(.STEP(STEP), .NOISE(1), .SEED(SEED)) dut (
    .inp(train_v), .inn(zero), .iref(iref),
    .cs3(cut[3]), .cs2(cut[2]), .cs1(cut[1]), .cs0(cut[0]),
    .cf3(cut[3]), .cf2(cut[2]), .cf1(cut[1]), .cf0(cut[0]),
    .th3(threshold[3]), .th2(threshold[2]), .th1(threshold[1]), .th0(threshold[0]),
    .spike(spike), .vdd(vdd), .vss(vss));

  spike_channel_train #(.STEP(STEP)) train (
    .tick(dut.tick), .amplitude_v(amplitude_v), .first_s(FIRST_S),
    .spacing_s(SPACING_S), .count(spikes), .v(train_v), .mark(mark));

  spike_channel_wave wave (.spike(spike), .mark(mark), .vdd(vdd));

  initial begin
    real amplitude_uv, end_s;
    string wave_path;

    // Read the record's plusargs
    if (!$value$plusargs("amplitude_uv=%f", amplitude_uv)) $fatal(1, "detection_tb needs +amplitude_uv=UV");
    if (!$value$plusargs("wave=%s", wave_path)) $fatal(1, "detection_tb needs +wave=PATH");
    void'($value$plusargs("spikes=%d", spikes));
    if (spikes < 1) $fatal(1, "detection_tb: %0d spikes make no record", spikes);

    // Take the cutoff code from the file and power up at once
    wait (dut.p.ready);
    if (dut.p.code != $floor(dut.p.code) || dut.p.code < 0 || dut.p.code > 15)
      $fatal(1, "the file's cutoff code %g is not a code from 0 to 15", dut.p.code);
    cut = $rtoi(dut.p.code);
    iref = dut.p.iref_a;
    amplitude_v = amplitude_uv * 1e-6 * dut.p.electrode_gain;
    end_s = FIRST_S + spikes * SPACING_S;
    $display("detection_tb: step %g s, seed %0d, %.1f uV at the tissue, %0d spikes, cutoff code %0d, threshold code %0d",
             STEP, SEED, amplitude_uv, spikes, cut, THRESHOLD);

    wave.open(wave_path);

    // Report progress every 50 spikes
    #(FIRST_S * 1e9);
    for (int done = 50; done < spikes; done += 50) begin
      #(50 * SPACING_S * 1e9);
      $display("detection_tb: %0d of %0d spikes", done, spikes);
    end
    #((end_s - $realtime * 1e-9) * 1e9);

    wave.close();
    $display("wave file=%s start_s=%.6e end_s=%.6e", wave_path, COUNT_FROM_S, end_s);
    $finish;
  end
endmodule
