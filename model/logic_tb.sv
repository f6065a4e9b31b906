`timescale 1ns / 1ps

module logic_tb;

  localparam int Cycles = 100;
  localparam real Period = 1000.0;
  localparam real Settle = 0.001;
  localparam real LsbMv = 6.25;
  localparam int Shown = 20;

  // the first cycle of the sample, with the ladder at mid scale
  localparam logic [21:0] ResetLines = {
      1'b1,  // unity
      1'b0,  // cf_to_out
      1'b1,  // cf_to_vcm
      1'b1,  // cs1_to_a
      1'b0,  // cs1_to_vcm
      1'b0,  // cs7_to_a
      1'b1,  // cs7_to_vcm
      1'b1,  // cs1_to_in
      1'b0,  // cs1_left_vcm
      1'b0,  // cs1_to_ref
      1'b0,  // cs_to_residue
      1'b1,  // cs7_left_vcm
      1'b1,  // ladder_reset
      3'b100,  // bit_high
      3'b011,  // bit_low
      1'b0,  // strobe
      1'b1,  // cmfb_1
      1'b0  // cmfb_2
  };

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic cmp;
  logic [2:0] trim = 3'd4;
  real vin_v = 0.0;

  logic unity, cf_to_out, cf_to_vcm, cs1_to_a, cs1_to_vcm, cs7_to_a, cs7_to_vcm;
  logic cs1_to_in, cs1_left_vcm, cs1_to_ref, cs_to_residue, cs7_left_vcm, ladder_reset;
  logic [2:0] bit_high, bit_low;
  logic strobe, cmfb_1, cmfb_2;
  logic [8:0] dout;
  logic valid;

  tracyc_digital digital (.*);

  tracyc_model analog (.*);

  always #500 clk = ~clk;

  logic [21:0] lines;
  logic [31:0] outputs;
  assign lines = {unity, cf_to_out, cf_to_vcm, cs1_to_a, cs1_to_vcm, cs7_to_a, cs7_to_vcm,
                  cs1_to_in, cs1_left_vcm, cs1_to_ref, cs_to_residue, cs7_left_vcm, ladder_reset,
                  bit_high, bit_low, strobe, cmfb_1, cmfb_2};
  assign outputs = {lines, dout, valid};

  // results
  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;
  int states = 0;
  int codes = 0;
  int resets = 0;
  int shown = 0;

  // the controller's cycle as RST_N alone predicts it; -1 while the controller is held in reset
  int cycle = -1;
  int release_edges = 0;
  bit reset_applied = 1'b0;
  bit loading = 1'b0;
  real last_fall = -1.0;

  // the input, and what the sample of the conversion under way took
  real input_mv = 0.0;
  real sampled_mv = 0.0;

  // DOUT and VALID as last judged
  logic [8:0] held_dout = '0;
  logic valid_before = 1'b0;
  real valid_rise = -1.0;
  bit reset_since_rise = 1'b0;

  function automatic int ideal_code(real level_mv);
    int code;
    code = $rtoi($floor(level_mv / LsbMv)) + 256;
    return code < 0 ? 0 : code > 511 ? 511 : code;
  endfunction

  function automatic real centre_mv(int code);
    return (code - 256 + 0.5) * LsbMv;
  endfunction

  function automatic void miss(string text);
    failures++;
    if (shown < Shown) $display("error: %0.3f ns: %0s", $realtime, text);
    shown++;
  endfunction

  task automatic set_input(real level_mv);
    input_mv = level_mv;
    vin_v = level_mv / 1000.0;
  endtask

  // Outputs move only on a clock edge or an RST_N edge (the comparator follows the strobe line), so
  // judging 1 ps after each of them sees every settled state. Within a time step, a reset on the
  // edge that loads DOUT lets VALID pulse for zero time; that pulse is no settled state.
  task automatic judge();
    int unknown;
    if (!reset_applied) return;

    // unknown output bits
    states++;
    checks++;
    if ($isunknown(outputs)) begin
      unknown = 0;
      foreach (outputs[index]) if ($isunknown(outputs[index])) unknown++;
      reset_unknowns += unknown;
      if (shown < Shown) $display("error: %0.3f ns: %0d unknown output bits, %b", $realtime, unknown, outputs);
      shown++;
    end

    // held in reset: the first cycle of the sample, DOUT at 0, VALID low
    if (cycle < 0) begin
      checks++;
      if (outputs !== {ResetLines, 9'd0, 1'b0})
        miss($sformatf("held in reset, lines %b, DOUT %0d, VALID %b", lines, dout, valid));
      held_dout = '0;
      valid_before = 1'b0;
      return;
    end

    // VALID high in cycle 98 alone
    checks++;
    if (valid !== (cycle == 98)) miss($sformatf("VALID %b in cycle %0d", valid, cycle));

    // one cycle wide, 100 cycles apart
    if (valid === 1'b1 && !valid_before) begin
      if (valid_rise >= 0.0 && !reset_since_rise) begin
        checks++;
        if ($abs($realtime - valid_rise - Cycles * Period) > Settle)
          miss($sformatf("VALID rose %0.3f ns after the one before", $realtime - valid_rise));
      end
      valid_rise = $realtime;
      reset_since_rise = 1'b0;
    end
    if (valid === 1'b0 && valid_before && !reset_since_rise) begin
      checks++;
      if ($abs($realtime - valid_rise - Period) > Settle) miss($sformatf("VALID high for %0.3f ns", $realtime - valid_rise));
    end
    valid_before = valid === 1'b1;

    // the code when cycle 98 begins, DOUT unchanged at any other time
    checks++;
    if (loading) begin
      // with ideal parameters the model's own error is zero, so no code may differ
      if (dout !== 9'(ideal_code(sampled_mv)))
        miss($sformatf("input %0.3f mV gave code %0d, not %0d", sampled_mv, dout, ideal_code(sampled_mv)));
      held_dout = dout;
      loading = 1'b0;
      codes++;
    end else if (dout !== held_dout) begin
      miss($sformatf("DOUT moved from %0d to %0d in cycle %0d", held_dout, dout, cycle));
      held_dout = dout;
    end
  endtask

  // The synchroniser's second rising edge after the release starts cycle 0, the controller
  // still held on that edge; RST_N low at an edge, or falling on it, holds the controller.
  task automatic step_reference(real edge_time);
    if (!reset_applied) return;
    if (rst_n !== 1'b1 || last_fall >= edge_time) begin
      cycle = -1;
      release_edges = 0;
    end else if (cycle < 0) begin
      release_edges++;
      if (release_edges == 2) cycle = 0;
    end else begin
      cycle = (cycle + 1) % Cycles;
    end
    loading = cycle == 98;
  endtask

  always @(clk) begin
    #Settle;
    if (clk) step_reference($realtime - Settle);
    else if (cycle == 22) sampled_mv = input_mv;
    judge();
  end

  // Cs leaves node A no sooner than a cycle after a strobe ends, once the comparator's kick has
  // left node A, and Cs1 leaves it with the ladder still for the three cycles of a bit; a reset may
  // cut a conversion anywhere
  real strobe_fall = -1.0e9;
  real plates_moved = -1.0e9;

  always @(negedge strobe) strobe_fall = $realtime;

  // a plate moves when one of its switches closes
  logic [5:0] plate_lines_before = '0;

  always @(bit_high or bit_low) begin
    if ((({bit_high, bit_low}) & ~plate_lines_before) != '0) plates_moved = $realtime;
    plate_lines_before = {bit_high, bit_low};
  end

  always @(negedge cs1_to_a or negedge cs7_to_a) begin
    if (reset_applied && rst_n === 1'b1 && cycle >= 0) begin
      checks++;
      if ($realtime - strobe_fall < Period - Settle)
        miss($sformatf("Cs left node A %0.3f ns after a strobe ended", $realtime - strobe_fall));
    end
  end

  always @(negedge cs1_to_a) begin
    if (reset_applied && rst_n === 1'b1 && cycle >= 0) begin
      checks++;
      if ($realtime - plates_moved < 3 * Period - Settle)
        miss($sformatf("Cs1 left node A %0.3f ns after a ladder plate moved", $realtime - plates_moved));
    end
  end

  // A release on a rising edge is the synchroniser's metastable case, which a zero-delay
  // simulation resolves in an arbitrary order; no release comes on one or 1 ps after it, when the
  // reference steps.
  task automatic pulse_reset(real width);
    real phase;
    if (width < 2 * Settle) $fatal(1, "a reset pulse of %0.3f ns is too short to judge", width);
    phase = $realtime + width - 500.0 - Period * $floor(($realtime + width - 500.0) / Period);
    if (phase < 1.5 * Settle || phase > Period - 0.5 * Settle)
      $fatal(1, "release at %0.3f ns on a rising edge", $realtime + width);
    rst_n = 1'b0;
    last_fall = $realtime;
    cycle = -1;
    release_edges = 0;
    loading = 1'b0;
    reset_applied = 1'b1;
    reset_since_rise = 1'b1;
    resets++;
    #Settle judge();
    #(width - Settle) rst_n = 1'b1;
    #Settle judge();
  endtask

  // returns 2 ps after the rising edge that starts cycle number, once the reference has stepped
  task automatic wait_cycle(int number);
    while (cycle != number) begin
      @(posedge clk);
      #(2 * Settle);
    end
  endtask

  // returns 2 ps after the rising edge that loads the next code, or misses after two conversions
  task automatic await_code();
    int codes_then;
    int edges;
    codes_then = codes;
    edges = 0;
    while (codes == codes_then && edges <= 2 * Cycles) begin
      @(posedge clk);
      #(2 * Settle);
      edges++;
    end
    if (codes == codes_then) miss($sformatf("no code within %0d cycles", 2 * Cycles));
  endtask

  // Converts code 511 - C from the margin cycles on, drops RST_N at offset ns from the rising edge
  // that starts cycle number of that conversion, sets code C at the fall, and checks the code of
  // the conversion that starts from the release. A decision left over from the interrupted
  // conversion would show in that code.
  task automatic reset_at(int number, real offset, real width);
    int code;
    if (number < 2 || offset <= -Period || offset >= Period) $fatal(1, "no reset at cycle %0d %0.3f ns", number, offset);
    code = (resets * 97 + 13) % 512;
    set_input(centre_mv(511 - code));
    wait_cycle(0);
    wait_cycle(number - 2);
    #(2 * Period + offset - 2 * Settle);
    set_input(centre_mv(code));
    pulse_reset(width);
    await_code();
  endtask

  real inputs_mv[$];
  bit listed[512];

  function automatic void add_code(int code);
    inputs_mv.push_back(centre_mv(code));
    listed[code] = 1'b1;
  endfunction

  initial begin
    // both sides of the seven phase-1 thresholds, the multiples of 400 mV
    for (int threshold = -1200; threshold <= 1200; threshold += 400) begin
      add_code(threshold * 4 / 25 + 255);
      add_code(threshold * 4 / 25 + 256);
    end

    // both sides of the 56 phase-2 thresholds, the other multiples of 50 mV
    for (int threshold = -1550; threshold <= 1550; threshold += 50) begin
      if (threshold % 400 != 0) begin
        add_code(threshold * 4 / 25 + 255);
        add_code(threshold * 4 / 25 + 256);
      end
    end

    // the ends of the range, and beyond them
    add_code(0);
    add_code(511);
    inputs_mv.push_back(-1700.0);
    inputs_mv.push_back(1700.0);

    // the other codes, so that phase 3 meets each of its thresholds
    for (int code = 0; code < 512; code++) if (!listed[code]) add_code(code);

    // Every conversion follows one of a different input, which changes in the margin cycles
    // after VALID. The first reset comes 1 ns in, from an unknown RST_N.
    set_input(inputs_mv[0]);
    #1 pulse_reset(2199.0);
    foreach (inputs_mv[index]) begin
      await_code();
      if (index + 1 < inputs_mv.size()) set_input(inputs_mv[index + 1]);
    end
    $display("info: %0d conversions of the list", inputs_mv.size());

    // in the sample and in the search of each phase
    reset_at(10, 250.0, 3000.0);
    reset_at(32, 700.0, 1500.0);
    reset_at(61, 300.0, 2500.0);
    reset_at(91, 800.0, 700.0);

    // on the rising edges of three strobes, and while one is high
    reset_at(30, 0.0, 1300.0);
    reset_at(64, 0.0, 300.0);
    reset_at(97, 0.0, 1200.0);
    reset_at(59, 250.0, 1000.0);

    // around the rising edge that loads DOUT
    reset_at(98, -1.0, 1250.0);
    reset_at(98, 0.0, 1250.0);
    reset_at(98, 1.0, 1250.0);

    // around the falling edge that keeps the phase-1 code
    reset_at(38, 499.0, 1000.0);
    reset_at(38, 500.0, 1000.0);
    reset_at(38, 501.0, 1000.0);

    // in the margin, with the code on DOUT
    reset_at(99, 250.0, 2000.0);

    // very short pulses
    reset_at(50, 250.0, 1.0);
    reset_at(69, 500.0, 0.01);
    reset_at(20, 0.0, 0.002);
    reset_at(75, -1.0, 0.002);

    // longer than a conversion
    reset_at(45, 600.0, 120000.0);

    if (shown > Shown) $display("info: %0d more misses not listed", shown - Shown);
    $display("info: %0d resets, %0d codes, %0d settled states, %0d checks", resets, codes, states, checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
