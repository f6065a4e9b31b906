module tracyc_digital (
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

  logic synced_rst_n;

  // The release comes on a rising edge, so the falling-edge registers take their first step
  // half a cycle before the rising-edge ones, as in every later cycle.
  tracyc_reset_sync reset_sync (
      .clk(clk),
      .rst_n(rst_n),
      .synced_rst_n(synced_rst_n)
  );

  tracyc_ctrl ctrl (
      .clk(clk),
      .rst_n(synced_rst_n),
      .cmp(cmp),
      .unity(unity),
      .cf_to_out(cf_to_out),
      .cf_to_vcm(cf_to_vcm),
      .cs1_to_a(cs1_to_a),
      .cs1_to_vcm(cs1_to_vcm),
      .cs7_to_a(cs7_to_a),
      .cs7_to_vcm(cs7_to_vcm),
      .cs1_to_in(cs1_to_in),
      .cs1_left_vcm(cs1_left_vcm),
      .cs1_to_ref(cs1_to_ref),
      .cs_to_residue(cs_to_residue),
      .cs7_left_vcm(cs7_left_vcm),
      .ladder_reset(ladder_reset),
      .bit_high(bit_high),
      .bit_low(bit_low),
      .strobe(strobe),
      .cmfb_1(cmfb_1),
      .cmfb_2(cmfb_2),
      .dout(dout),
      .valid(valid)
  );

endmodule
