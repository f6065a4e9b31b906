module tracyc_ladder_code (
    input  logic       mid_scale,
    input  logic [1:0] trial,
    input  logic [2:0] decided,
    output logic [2:0] code
);

  // mid scale, or the bit under trial high below the bits decided so far
  assign code = mid_scale || trial == 2'd2 ? 3'b100
              : trial == 2'd1 ? {decided[2], 2'b10}
              : trial == 2'd0 ? {decided[2:1], 1'b1}
              : decided;

endmodule
