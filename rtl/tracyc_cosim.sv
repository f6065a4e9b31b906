// ngspice may step back by a fraction of a nanosecond after a rejected time step; a
// precision of 10 ns keeps that inside one tick of the Icarus shim, and the logic has no delays
`timescale 10ns / 10ns

// d_cosim wants one input and one output vector, first listed net first
module tracyc_cosim (
    input  logic [2:0]  from_spice,
    output logic [31:0] to_spice
);

  logic clk, rst_n, cmp;
  assign {clk, rst_n, cmp} = from_spice;

  logic [21:0] lines;
  logic [8:0] dout;
  logic valid;

  tracyc_digital digital (
      .clk,
      .rst_n,
      .cmp,
      .unity(lines[21]),
      .cf_to_out(lines[20]),
      .cf_to_vcm(lines[19]),
      .cs1_to_a(lines[18]),
      .cs1_to_vcm(lines[17]),
      .cs7_to_a(lines[16]),
      .cs7_to_vcm(lines[15]),
      .cs1_to_in(lines[14]),
      .cs1_left_vcm(lines[13]),
      .cs1_to_ref(lines[12]),
      .cs_to_residue(lines[11]),
      .cs7_left_vcm(lines[10]),
      .ladder_reset(lines[9]),
      .bit_high(lines[8:6]),
      .bit_low(lines[5:3]),
      .strobe(lines[2]),
      .cmfb_1(lines[1]),
      .cmfb_2(lines[0]),
      .dout,
      .valid
  );

  assign to_spice = {lines, dout, valid};

endmodule
