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

  // block figures, read from the parameter file
  real level[8][8];
  real step_v;
  real residue_gain;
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
    if (level[trim][bit_high] == Missing) $fatal(1, "no ladder level for trim %0d code %0d", trim, bit_high);
    move_output(held_output(phase_input - level[trim][bit_high], beta), beta);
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
    foreach (level[trim_code, code]) level[trim_code][code] = Missing;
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
    if (count != 6) $fatal(1, "%0s holds %0d of the six block figures", path, count);
    out_start = ota_offset_v;
    out_target = ota_offset_v;
    out_since_ns = 0.0;
    tau_ns = 1.0;
    beta = 1.0;
    phase_input = 0.0;
    residue_v = 0.0;
    sampled_v = 0.0;
    cmp = 1'b0;
  end

  // names are right-aligned in the vector, as %s reads them and as a literal compares
  function automatic integer read_parameter(logic [8*32:1] name, real value);
    integer trim_code;
    integer code;
    string text;
    string trim_digit;
    string code_digit;
    text = $sformatf("%0s", name);
    // level_tT_D; %d would read the underscore as part of a number
    if (text.len() == 10 && text.substr(0, 6) == "level_t" && text.substr(8, 8) == "_") begin
      trim_digit = text.substr(7, 7);
      code_digit = text.substr(9, 9);
      trim_code = trim_digit.atoi();
      code = code_digit.atoi();
      if ($sformatf("%0d%0d", trim_code, code) != {trim_digit, code_digit} || trim_code > 7 || code > 7)
        $fatal(1, "no ladder level %0s", text);
      level[trim_code][code] = value;
      return 0;
    end
    if (name == "step_v") step_v = value;
    else if (name == "residue_gain") residue_gain = value;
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
    phase_input = sampled_v * step_v / 1.6;
    follow_ladder();
  end

  // residue held on Cs1 and Cs7, crossed, which cancels the OTA's offset
  always @(negedge cs_to_residue) begin
    residue_v = output_now() - ota_offset_v;
  end

  // phase 2 and 3 transfer: u = 1.6 V - 8 r through Cs1's reference step and the gain of Cs1 + Cs7 over Cf
  always @(posedge cs1_to_ref) begin
    beta = BetaResidue;
    phase_input = step_v - residue_gain * residue_v;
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
