// spike_channel false-pulse record

`timescale 1ns/1ps

module false_rate_tb;
  localparam real STEP = 1e-6;
  localparam real VDD = 3.3;
  localparam int FIRST_CODE = 4;
  localparam int LAST_CODE = 15;
  localparam real START_S = 5e-3;
  localparam int SEED = 1;

  real vdd = VDD, vss = 0.0, iref = 0.0, zero = 0.0;
  logic [3:0] cut = 4'd0, threshold = 4'd15;
  logic spike;
  real seconds = 10.0;
  string folder;

  // One noisy front end
  spike_channel #(.STEP(STEP), .NOISE(1), .SEED(SEED)) dut (
    .inp(zero), .inn(zero), .iref(iref),
    .cs3(cut[3]), .cs2(cut[2]), .cs1(cut[1]), .cs0(cut[0]),
    .cf3(cut[3]), .cf2(cut[2]), .cf1(cut[1]), .cf0(cut[0]),
    .th3(threshold[3]), .th2(threshold[2]), .th1(threshold[1]), .th0(threshold[0]),
    .spike(spike), .vdd(vdd), .vss(vss));

  // One comparator and record a threshold code
  for (genvar code = FIRST_CODE; code <= LAST_CODE; code++) begin : lane
    logic [3:0] th = code;
    logic out;

    spike_channel_comparator comparator (
      .tick(dut.tick), .powered(dut.powered), .in(dut.dda_out), .vcm(dut.vcm_out), .k(dut.k),
      .th(th), .trip_zero_v(dut.p.trip_zero_v), .trip_step_v(dut.p.trip_step_v),
      .hysteresis_v(dut.p.hysteresis_v), .delay_s(dut.p.cmp_delay_s), .out(out));

    spike_channel_wave wave (.spike(out), .mark(1'b0), .vdd(vdd));

    initial begin
      #(START_S * 1e9);
      wave.open($sformatf("%s/false_code%0d.txt", folder, code));
      #(seconds * 1e9);
      wave.close();
      $display("wave code=%0d file=%s/false_code%0d.txt start_s=%.6e end_s=%.6e",
               code, folder, code, START_S, START_S + seconds);
    end
  end

  initial begin
    // Read the record's plusargs
    if (!$value$plusargs("folder=%s", folder)) $fatal(1, "false_rate_tb needs +folder=PATH");
    void'($value$plusargs("seconds=%f", seconds));
    if (!(seconds > 0.0)) $fatal(1, "false_rate_tb: %g s make no record", seconds);

    // Take the cutoff code from the file and power up at once
    wait (dut.p.ready);
    if (dut.p.code != $floor(dut.p.code) || dut.p.code < 0 || dut.p.code > 15)
      $fatal(1, "the file's cutoff code %g is not a code from 0 to 15", dut.p.code);
    cut = $rtoi(dut.p.code);
    iref = dut.p.iref_a;
    $display("false_rate_tb: step %g s, seed %0d, %g s of noise, cutoff code %0d, threshold codes %0d to %0d",
             STEP, SEED, seconds, cut, FIRST_CODE, LAST_CODE);

    // Report progress every simulated second
    #(START_S * 1e9);
    for (int second = 1; second < seconds; second++) begin
      #1s;
      $display("false_rate_tb: %0d of %g s", second, seconds);
    end
    #((START_S + seconds - $realtime * 1e-9) * 1e9 + 1);
    $finish;
  end
endmodule
