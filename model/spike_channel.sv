// spike_channel real-number model

`timescale 1ns/1ps

package spike_channel_math;
  localparam real PI = 3.141592653589793;

  // Step gain of an exactly discretised first-order section
  function automatic real pole(real f_hz, real step);
    return 1.0 - $exp(-2.0 * PI * f_hz * step);
  endfunction
endpackage


// Parameter file

module spike_channel_params #(parameter PATH = "spike_channel.params");
  localparam int COUNT = 23;

  // Icarus reads "\r" as a plain r, so name the white space by code
  localparam int TAB = 9, NEWLINE = 10, RETURN = 13, SPACE = 32;

  real vdd_on_v, por_s, iref_a, vcm_pre_v, vcm_out_v;
  real pre_gain, pre_f_low_hz, pre_f_high_hz;
  real code, slow_fc_hz, fast_fc_hz;
  real dda_gain, dda_f_hz, dda_offset_v;
  real trip_zero_v, trip_step_v, hysteresis_v, cmp_delay_s;
  real noise_v_rthz, electrode_gain;
  real clamp_edge_v, clamp_tau_s, clamp_slew_v_s;

  string path;
  bit ready = 0;
  real values [0:COUNT-1];
  bit seen [0:COUNT-1];

  function automatic string name_of(int index);
    case (index)
      0: return "vdd_on_v";
      1: return "por_s";
      2: return "iref_a";
      3: return "vcm_pre_v";
      4: return "vcm_out_v";
      5: return "pre_gain";
      6: return "pre_f_low_hz";
      7: return "pre_f_high_hz";
      8: return "code";
      9: return "slow_fc_hz";
      10: return "fast_fc_hz";
      11: return "dda_gain";
      12: return "dda_f_hz";
      13: return "dda_offset_v";
      14: return "trip_zero_v";
      15: return "trip_step_v";
      16: return "hysteresis_v";
      17: return "cmp_delay_s";
      18: return "noise_v_rthz";
      19: return "electrode_gain";
      20: return "clamp_edge_v";
      21: return "clamp_tau_s";
      22: return "clamp_slew_v_s";
      default: return "";
    endcase
  endfunction

  function automatic int index_of(string name);
    for (int index = 0; index < COUNT; index++)
      if (name_of(index) == name) return index;
    return -1;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Accept a decimal number with an optional sign, fraction and exponent
  function automatic bit is_number(string word);
    int position, digits, exponent_digits;
    position = 0;
    digits = 0;
    exponent_digits = 0;
    if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
    while (position < word.len() && is_digit(word[position])) begin
      position++;
      digits++;
    end
    if (position < word.len() && word[position] == ".") begin
      position++;
      while (position < word.len() && is_digit(word[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
      position++;
      if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
      while (position < word.len() && is_digit(word[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == word.len();
  endfunction

  // Check one line's words and store its value
  task automatic take_line(int line, int words, string name, string word);
    int index;
    real value;
    if (words > 0 && name[0] != "#") begin
      if (words != 2)
        $fatal(1, "%s line %0d: %0d fields, not a name and a number", path, line, words);
      index = index_of(name);
      if (index < 0)
        $fatal(1, "%s line %0d: unknown parameter '%s'", path, line, name);
      if (seen[index])
        $fatal(1, "%s line %0d: parameter '%s' given twice", path, line, name);
      if (!is_number(word))
        $fatal(1, "%s line %0d: '%s' is not a number", path, line, word);
      value = word.atoreal();
      if (value - value != 0.0)
        $fatal(1, "%s line %0d: '%s' is not finite", path, line, word);
      values[index] = value;
      seen[index] = 1;
    end
  endtask

  // Read the file
  initial begin : read_file
    int file, character, line, words;
    string word, name, number;
    byte letter;

    path = PATH;
    void'($value$plusargs("spike_channel_params=%s", path));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file '%s'", path);

    // Split each line into words
    line = 1;
    words = 0;
    word = "";
    character = $fgetc(file);
    while (character != -1) begin
      if (character == SPACE || character == TAB || character == RETURN || character == NEWLINE) begin
        if (word.len() > 0) begin
          words++;
          if (words == 1) name = word;
          else if (words == 2) number = word;
          word = "";
        end
        if (character == NEWLINE) begin
          take_line(line, words, name, number);
          line++;
          words = 0;
        end
      end else begin
        letter = character;
        word = {word, string'(letter)};
      end
      character = $fgetc(file);
    end
    $fclose(file);

    // Close a last line without a newline
    if (word.len() > 0) begin
      words++;
      if (words == 1) name = word;
      else if (words == 2) number = word;
    end
    take_line(line, words, name, number);

    // Require every name
    for (int index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "%s: parameter '%s' is missing", path, name_of(index));

    vdd_on_v = values[0];
    por_s = values[1];
    iref_a = values[2];
    vcm_pre_v = values[3];
    vcm_out_v = values[4];
    pre_gain = values[5];
    pre_f_low_hz = values[6];
    pre_f_high_hz = values[7];
    code = values[8];
    slow_fc_hz = values[9];
    fast_fc_hz = values[10];
    dda_gain = values[11];
    dda_f_hz = values[12];
    dda_offset_v = values[13];
    trip_zero_v = values[14];
    trip_step_v = values[15];
    hysteresis_v = values[16];
    cmp_delay_s = values[17];
    noise_v_rthz = values[18];
    electrode_gain = values[19];
    clamp_edge_v = values[20];
    clamp_tau_s = values[21];
    clamp_slew_v_s = values[22];
    ready = 1;
  end
endmodule


// Bias, references and power-on pulse

module spike_channel_bias #(parameter real STEP = 1e-6) (
  input logic tick,
  input real vdd, vss, iref,
  input real vdd_on_v, por_s, iref_a, vcm_pre_v, vcm_out_v,
  output logic powered, por,
  output real k, vcm_pre, vcm_out
);
  bit good;
  longint steps_on = 0;

  initial begin
    powered = 0;
    por = 1;
  end

  always @(posedge tick) begin
    good = vdd - vss >= vdd_on_v && iref > 0.5 * iref_a;

    // Restart the power-on timer while power is bad
    if (good) steps_on++;
    else steps_on = 0;

    powered <= good;
    por <= !good || steps_on * STEP <= por_s;
  end

  // Follow the bias current and hold the references from the first step, so that the
  // sections rest on them before power-up
  assign k = iref / iref_a;
  assign vcm_pre = vcm_pre_v;
  assign vcm_out = vcm_out_v;
endmodule


// Preamplifier

module spike_channel_preamp #(
  parameter real STEP = 1e-6,
  parameter bit NOISE = 0,
  parameter int SEED = 1
) (
  input logic tick, powered, por,
  input real inp, inn, vcm, vdd, vss,
  input real gain, f_low_hz, f_high_hz, noise_v_rthz,
  input real clamp_edge_v, clamp_tau_s, clamp_slew_v_s,
  output real out
);
  import spike_channel_math::*;

  int seed_state = SEED;
  real x, base, y, sigma, step_low, step_high, step_clamp, pull;

  // Spread a one-sided white density over the band to the Nyquist frequency
  assign sigma = noise_v_rthz * $sqrt(1.0 / (2.0 * STEP));

  // Update the step gains only when a cutoff changes
  assign step_low = pole(f_low_hz, STEP);
  assign step_high = pole(f_high_hz, STEP);
  assign step_clamp = 1.0 - $exp(-STEP / clamp_tau_s);

  always @(posedge tick) begin
    x = inp - inn;

    // Draw the noise in millionths of a sigma, since the system function returns integers
    if (NOISE) x += sigma * 1e-6 * $dist_normal(seed_state, 0, 1000000);

    if (!powered) begin
      base = x;
      y = 0.0;
    end else begin
      // Settle the pseudo-resistors while por is high
      if (por) base = x;

      // Amplify the high-passed input
      y += (gain * (x - base) - y) * step_high;

      // Pull the output back towards the clamp's edge
      // The clamp's sink grows with the excess up to its full scale, which sets the slew. The sink
      // takes charge off the feedback capacitor, so the high-pass base moves with the output.
      if (y > clamp_edge_v) begin
        pull = (y - clamp_edge_v) * step_clamp;
        if (pull > clamp_slew_v_s * STEP) pull = clamp_slew_v_s * STEP;
        y -= pull;
        base += pull / gain;
      end

      // Limit at the rails
      if (y < vss - vcm) y = vss - vcm;
      if (y > vdd - vcm) y = vdd - vcm;

      if (!por) base += (x - base) * step_low;
    end
    out <= vcm + y;
  end
endmodule


// Low-pass section

module spike_channel_lpf #(parameter real STEP = 1e-6) (
  input logic tick, powered,
  input real in, rest, k,
  input logic [3:0] code,
  input real fc_meas_hz, code_meas,
  output real out
);
  import spike_channel_math::*;

  real y, fc, step_gain;

  // Scale the cutoff with the tail current
  assign fc = fc_meas_hz * (8 + code) / (8 + code_meas) * k;
  assign step_gain = pole(fc, STEP);

  always @(posedge tick) begin
    if (!powered) y = rest;
    else begin
      // Reduce the code to find an unknown bit, which costs less than $isunknown each step
      if ((^code) === 1'bx) $fatal(1, "%m: cutoff code %b has an unknown bit", code);
      y += (in - y) * step_gain;
    end
    out <= y;
  end
endmodule


// Differential difference amplifier

module spike_channel_dda #(parameter real STEP = 1e-6) (
  input logic tick, powered,
  input real inp1, inn1, vcm, vdd, vss,
  input real gain, f_hz, offset_v,
  output real out
);
  import spike_channel_math::*;

  real d, step_gain;

  assign step_gain = pole(f_hz, STEP);

  always @(posedge tick) begin
    if (!powered) d = 0.0;
    else begin
      d += (gain * (inp1 - inn1) - d) * step_gain;
      if (d < vss - vcm - offset_v) d = vss - vcm - offset_v;
      if (d > vdd - vcm - offset_v) d = vdd - vcm - offset_v;
    end
    out <= vcm + offset_v + d;
  end
endmodule


// Comparator with hysteresis

module spike_channel_comparator (
  input logic tick, powered,
  input real in, vcm, k,
  input logic [3:0] th,
  input real trip_zero_v, trip_step_v, hysteresis_v, delay_s,
  output logic out
);
  real up, down;
  logic state = 0, delayed = 0;

  // Scale the trips with the bias current
  assign up = k * (trip_zero_v + th * trip_step_v);
  assign down = up - k * hysteresis_v;

  // Assign the state only when it changes, so that an idle step schedules nothing
  always @(posedge tick) begin
    if (!powered) begin
      if (state) state <= 0;
    end else begin
      if ((^th) === 1'bx) $fatal(1, "%m: threshold code %b has an unknown bit", th);
      if (!state && in - vcm > up) state <= 1;
      else if (state && in - vcm < down) state <= 0;
    end
  end

  // Delay each change of state as a transport delay
  always @(state) delayed <= #(delay_s * 1e9) state;

  assign out = powered && delayed;
endmodule


// Channel

module spike_channel #(
  parameter real STEP = 1e-6,
  parameter string PARAMS = "spike_channel.params",
  parameter bit NOISE = 0,
  parameter int SEED = 1
) (
  input real inp, inn, iref,
  input logic cs3, cs2, cs1, cs0, cf3, cf2, cf1, cf0, th3, th2, th1, th0,
  output logic spike,
  input real vdd, vss
);
  logic tick = 0;
  logic powered, por;
  real k, vcm_pre, vcm_out, pre_out, slow, fast, dda_out;

  spike_channel_params #(.PATH(PARAMS)) p();

  // Step clock, rising at half steps
  always #(STEP * 0.5e9) tick = ~tick;

  spike_channel_bias #(.STEP(STEP)) bias (
    .tick(tick), .vdd(vdd), .vss(vss), .iref(iref),
    .vdd_on_v(p.vdd_on_v), .por_s(p.por_s), .iref_a(p.iref_a),
    .vcm_pre_v(p.vcm_pre_v), .vcm_out_v(p.vcm_out_v),
    .powered(powered), .por(por), .k(k), .vcm_pre(vcm_pre), .vcm_out(vcm_out));

  spike_channel_preamp #(.STEP(STEP), .NOISE(NOISE), .SEED(SEED)) preamp (
    .tick(tick), .powered(powered), .por(por),
    .inp(inp), .inn(inn), .vcm(vcm_pre), .vdd(vdd), .vss(vss),
    .gain(p.pre_gain), .f_low_hz(p.pre_f_low_hz), .f_high_hz(p.pre_f_high_hz),
    .noise_v_rthz(p.noise_v_rthz), .clamp_edge_v(p.clamp_edge_v), .clamp_tau_s(p.clamp_tau_s),
    .clamp_slew_v_s(p.clamp_slew_v_s), .out(pre_out));

  spike_channel_lpf #(.STEP(STEP)) lpf_slow (
    .tick(tick), .powered(powered), .in(pre_out), .rest(vcm_pre), .k(k),
    .code({cs3, cs2, cs1, cs0}), .fc_meas_hz(p.slow_fc_hz), .code_meas(p.code), .out(slow));

  spike_channel_lpf #(.STEP(STEP)) lpf_fast (
    .tick(tick), .powered(powered), .in(pre_out), .rest(vcm_pre), .k(k),
    .code({cf3, cf2, cf1, cf0}), .fc_meas_hz(p.fast_fc_hz), .code_meas(p.code), .out(fast));

  spike_channel_dda #(.STEP(STEP)) dda (
    .tick(tick), .powered(powered),
    .inp1(fast), .inn1(slow), .vcm(vcm_out), .vdd(vdd), .vss(vss),
    .gain(p.dda_gain), .f_hz(p.dda_f_hz), .offset_v(p.dda_offset_v), .out(dda_out));

  spike_channel_comparator comparator (
    .tick(tick), .powered(powered), .in(dda_out), .vcm(vcm_out), .k(k),
    .th({th3, th2, th1, th0}), .trip_zero_v(p.trip_zero_v), .trip_step_v(p.trip_step_v),
    .hysteresis_v(p.hysteresis_v), .delay_s(p.cmp_delay_s), .out(spike));
endmodule
