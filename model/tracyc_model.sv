`timescale 1ns / 1ps

module tracyc_model (
    input  real        vin_v,
    input  logic [2:0] trim,
    input  logic       unity,
    input  logic       cf_to_out,
    input  logic       cf_to_vcm,
    input  logic       cs1_to_a,
    input  logic       cs1_to_vcm,
    input  logic       cs7_to_a,
    input  logic       cs7_to_vcm,
    input  logic       cs1_to_in,
    input  logic       cs1_left_vcm,
    input  logic       cs1_to_ref,
    input  logic       cs_to_residue,
    input  logic       cs7_left_vcm,
    input  logic       ladder_reset,
    input  logic [2:0] bit_high,
    input  logic [2:0] bit_low,
    input  logic       strobe,
    input  logic       cmfb_1,
    input  logic       cmfb_2,
    output logic       cmp
);

  localparam real Pi = 3.14159265358979;
  localparam real Missing = 1.0e9;

  // feedback factors of the capacitor arrangement in the transfers of phase 1 and of phases 2 and 3
  localparam real BetaFirst = 0.26;
  localparam real BetaResidue = 0.092;

  // block figures, read from the parameter file: the ladder's levels with Cs7's right plates on VCM
  // in phase 1 and on node A in phases 2 and 3, and for each residue path (1: phase 1 into phase 2,
  // 2: phase 2 into phase 3) the residue sample's and the transfer's gain and offset
  real level_first[8][8];
  real level[8][8];
  real step_first_v;
  real sample_gain[1:2];
  real sample_offset_v[1:2];
  real transfer_gain[1:2];
  real transfer_offset_v[1:2];
  real ota_gain;
  real ota_offset_v;
  real unity_gain_hz;
  real comparator_offset_v;
  real sample_noise_v;
  real ota_noise_v;
  integer noise_seed;

  // output transient: y(t) = target + (start - target) exp(-(t - t0) / tau)
  real out_start;
  real out_target;
  real out_since_ns;
  real tau_ns;

  // the phase's input u and the charge on Cs1 and Cs7
  real sampled_v;
  real phase_input;
  real residue_v;
  real beta;
  integer phase;

  function automatic real output_now();
    return out_target + (out_start - out_target) * $exp(-($realtime - out_since_ns) / tau_ns);
  endfunction

  // the closed loop's static gain and the OTA's offset, stored on Cs1, once at the output
  function automatic real held_output(real ideal, real feedback);
    return ideal / (1.0 + 1.0 / (ota_gain * feedback)) + ota_offset_v;
  endfunction

  task automatic move_output(real target, real feedback);
    out_start = output_now();
    out_target = target;
    out_since_ns = $realtime;
    tau_ns = 1.0e9 / (2.0 * Pi * unity_gain_hz * feedback);
  endtask

  // y = u - L(trim, D), the ladder level of code D referred to the output through Cf
  task automatic follow_ladder();
    real ladder_v;
    ladder_v = phase == 1 ? level_first[trim][bit_high] : level[trim][bit_high];
    if (ladder_v == Missing) $fatal(1, "no ladder level for trim %0d code %0d in phase %0d", trim, bit_high, phase);
    move_output(held_output(phase_input - ladder_v, beta), beta);
  endtask

  // the output held while Cs takes the residue
  task automatic hold_output(real held_v);
    out_start = held_v;
    out_target = held_v;
    out_since_ns = $realtime;
  endtask

  // parameter file
  initial begin
    string path;
    logic [8*32:1] name;
    real value;
    integer file;
    integer found;
    integer count;
    integer trim_code;
    integer code;
    count = 0;
    foreach (level[trim_code, code]) begin
      level[trim_code][code] = Missing;
      level_first[trim_code][code] = Missing;
    end
    sample_noise_v = 0.0;
    ota_noise_v = 0.0;
    noise_seed = 1;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found == 2) begin
        count = count + read_parameter(name, value);
      end else if (found != -1) begin
        $fatal(1, "unreadable line in %0s", path);
      end
    end
    $fclose(file);
    if (count != 13) $fatal(1, "%0s holds %0d of the 13 block figures", path, count);
    out_start = ota_offset_v;
    out_target = ota_offset_v;
    out_since_ns = 0.0;
    tau_ns = 1.0;
    beta = 1.0;
    phase_input = 0.0;
    phase = 1;
    residue_v = 0.0;
    sampled_v = 0.0;
    cmp = 1'b0;
  end

  // names are right-aligned in the vector, as %s reads them and as a literal compares
  function automatic integer read_parameter(logic [8*32:1] name, real value);
    integer trim_code;
    integer code;
    integer start;
    string text;
    string trim_digit;
    string code_digit;
    text = $sformatf("%0s", name);
    // level_tT_D and first_level_tT_D; %d would read the underscore as part of a number
    start = text.len() - 10;
    if ((start == 0 || (start == 6 && text.substr(0, 5) == "first_")) &&
        text.substr(start, start + 6) == "level_t" && text.substr(start + 8, start + 8) == "_") begin
      trim_digit = text.substr(start + 7, start + 7);
      code_digit = text.substr(start + 9, start + 9);
      trim_code = trim_digit.atoi();
      code = code_digit.atoi();
      if ($sformatf("%0d%0d", trim_code, code) != {trim_digit, code_digit} || trim_code > 7 || code > 7)
        $fatal(1, "no ladder level %0s", text);
      if (start == 0) level[trim_code][code] = value;
      else level_first[trim_code][code] = value;
      return 0;
    end
    if (name == "first_step_v") step_first_v = value;
    else if (name == "sample_gain_1") sample_gain[1] = value;
    else if (name == "sample_gain_2") sample_gain[2] = value;
    else if (name == "sample_offset_1_v") sample_offset_v[1] = value;
    else if (name == "sample_offset_2_v") sample_offset_v[2] = value;
    else if (name == "transfer_gain_1") transfer_gain[1] = value;
    else if (name == "transfer_gain_2") transfer_gain[2] = value;
    else if (name == "transfer_offset_1_v") transfer_offset_v[1] = value;
    else if (name == "transfer_offset_2_v") transfer_offset_v[2] = value;
    else if (name == "ota_gain") ota_gain = value;
    else if (name == "ota_offset_v") ota_offset_v = value;
    else if (name == "unity_gain_hz") unity_gain_hz = value;
    else if (name == "comparator_offset_v") comparator_offset_v = value;
    else if (name == "sample_noise_v") sample_noise_v = value;
    else if (name == "ota_noise_v") ota_noise_v = value;
    else if (name == "noise_seed") noise_seed = $rtoi(value);
    else $fatal(1, "unknown model parameter %0s", name);
    return (name == "sample_noise_v" || name == "ota_noise_v" || name == "noise_seed") ? 0 : 1;
  endfunction

  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // sampling on Cs1 ends; the OTA's offset and its noise in unity feedback stay on Cs1 with kT/C
  always @(negedge cs1_to_in) begin
    sampled_v = vin_v;
    if (sample_noise_v > 0.0 || ota_noise_v > 0.0)
      sampled_v = sampled_v + $sqrt(sample_noise_v ** 2 + ota_noise_v ** 2) * gaussian();
  end

  // unity feedback: Cf shorted, the output at the OTA's offset
  always @(posedge unity) begin
    beta = 1.0;
    move_output(ota_offset_v, 1.0);
  end

  // phase 1 transfer: Cs1's left plates to VCM, u = vin Cs1 / Cf
  always @(posedge cs1_left_vcm) begin
    beta = BetaFirst;
    phase = 1;
    phase_input = sampled_v * step_first_v / 1.6;
    follow_ladder();
  end

  // Residue held on Cs1 and Cs7, crossed, which cancels the OTA's offset. The sample moves Cs's left
  // plates, and what couples from them into node A moves the held output: r' = g r + o.
  always @(negedge cs_to_residue) begin
    if (phase < 1 || phase > 2) $fatal(1, "a residue sample in phase %0d", phase);
    residue_v = sample_gain[phase] * (output_now() - ota_offset_v) + sample_offset_v[phase];
    hold_output(residue_v + ota_offset_v);
  end

  // phase 2 and 3 transfer: u = 1.6 V - 8 r' through Cs1's reference step and the gain of Cs1 + Cs7 over Cf
  always @(posedge cs1_to_ref) begin
    beta = BetaResidue;
    phase_input = transfer_offset_v[phase] - transfer_gain[phase] * residue_v;
    phase = phase + 1;
    follow_ladder();
  end

  // search steps
  always @(bit_high) begin
    if (!unity && cf_to_out) follow_ladder();
  end

  // comparator, offset referred to its input; the OTA's noise at the output grows as 1 / beta in power
  always @(posedge strobe) begin
    real decided_v;
    decided_v = output_now();
    if (ota_noise_v > 0.0) decided_v = decided_v + ota_noise_v / $sqrt(beta) * gaussian();
    cmp = (decided_v > comparator_offset_v);
  end

endmodule
