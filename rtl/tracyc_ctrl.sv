module tracyc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       unity,
    output logic       cf_to_out,
    output logic       cf_to_vcm,
    output logic       cs1_to_a,
    output logic       cs1_to_vcm,
    output logic       cs7_to_a,
    output logic       cs7_to_vcm,
    output logic       cs1_to_in,
    output logic       cs1_left_vcm,
    output logic       cs1_to_ref,
    output logic       cs_to_residue,
    output logic       cs7_left_vcm,
    output logic       ladder_reset,
    output logic [2:0] bit_high,
    output logic [2:0] bit_low,
    output logic       strobe,
    output logic       cmfb_1,
    output logic       cmfb_2,
    output logic [8:0] dout,
    output logic       valid
);

  localparam int Cycles = 100;
  localparam int Lines = 22;

  // Cycle 0 with the ladder at mid scale: the input sampled in unity feedback. A constant, so that
  // the reset state is known from the first instant of a simulation.
  localparam logic [Lines-1:0] ResetLines = 22'b1011001100011_100_011_0_10;

  // no bit under trial in cycle 0
  localparam logic [1:0] ResetTrial = 2'd3;

  logic [6:0] count;
  logic [6:0] upcoming;
  logic [2:0] sar;
  logic [2:0] sar_next;
  logic [2:0] code_1;
  logic [2:0] code_2;
  logic [Lines-1:0] make_lines;
  logic [Lines-1:0] hold_lines;

  assign upcoming = (count == 7'(Cycles - 1)) ? 7'd0 : count + 7'd1;

  // the next cycle's step
  logic [1:0] trial_next;
  logic strobe_next;
  logic settling_next;
  logic mid_scale_next;
  logic [12:0] plates_next;
  logic [1:0] cmfb_next;

  tracyc_schedule step_next (
      .cycle(upcoming),
      .trial(trial_next),
      .strobe(strobe_next),
      .settling(settling_next),
      .mid_scale(mid_scale_next),
      .plates(plates_next),
      .cmfb(cmfb_next)
  );

  // The cycle under way keeps the step decoded for it a cycle earlier, so one decoder serves both.
  logic [1:0] trial_now;
  logic strobe_now;
  logic settling_now;
  logic mid_scale_now;
  logic [2:0] code_now;

  tracyc_ladder_code ladder_now (
      .mid_scale(mid_scale_now),
      .trial(trial_now),
      .decided(sar),
      .code(code_now)
  );

  // decision of the bit under trial, taken while the strobe is high; the decisions stand while the
  // ladder holds the last trial code after a search
  always_comb begin
    sar_next = settling_now ? sar : code_now;
    if (strobe_now) sar_next[trial_now] = cmp;
  end

  // switch states wanted in the next cycle, with the decisions so far and with this cycle's
  logic [2:0] code_before, code_after;
  logic [Lines-1:0] wanted_before, wanted_after;

  tracyc_ladder_code ladder_before (
      .mid_scale(mid_scale_next),
      .trial(trial_next),
      .decided(sar),
      .code(code_before)
  );

  tracyc_ladder_code ladder_after (
      .mid_scale(mid_scale_next),
      .trial(trial_next),
      .decided(sar_next),
      .code(code_after)
  );

  assign wanted_before = {plates_next, code_before, ~code_before, strobe_next, cmfb_next};
  assign wanted_after = {plates_next, code_after, ~code_after, strobe_next, cmfb_next};

  // make edges: a switch closes on the rising clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      trial_now <= ResetTrial;
      strobe_now <= 1'b0;
      settling_now <= 1'b0;
      mid_scale_now <= 1'b1;
      make_lines <= ResetLines;
      dout <= '0;
      valid <= 1'b0;
    end else begin
      count <= upcoming;
      trial_now <= trial_next;
      strobe_now <= strobe_next;
      settling_now <= settling_next;
      mid_scale_now <= mid_scale_next;
      make_lines <= wanted_before;
      valid <= (upcoming == 7'd98);
      if (upcoming == 7'd98) dout <= {code_1, 3'd7 - code_2, sar};
    end
  end

  // break edges: a switch opens on the falling edge, half a cycle before the next make
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sar <= 3'b100;
      code_1 <= '0;
      code_2 <= '0;
      hold_lines <= ResetLines;
    end else begin
      sar <= sar_next;
      hold_lines <= wanted_after;
      if (count == 7'd38) code_1 <= sar_next;
      if (count == 7'd69) code_2 <= sar_next;
    end
  end

  logic [Lines-1:0] lines;
  assign lines = make_lines & hold_lines;
  assign {unity, cf_to_out, cf_to_vcm, cs1_to_a, cs1_to_vcm, cs7_to_a, cs7_to_vcm,
          cs1_to_in, cs1_left_vcm, cs1_to_ref, cs_to_residue, cs7_left_vcm, ladder_reset,
          bit_high, bit_low, strobe, cmfb_1, cmfb_2} = lines;

endmodule
