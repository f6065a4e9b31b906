module tracyc_schedule (
    input  logic [6:0]  cycle,
    output logic [1:0]  trial,
    output logic        strobe,
    output logic        settling,
    output logic        mid_scale,
    output logic [12:0] plates,
    output logic [1:0]  cmfb
);

  logic sample, phase_1, phase_2, residue_2, reset_2, residue_3, reset_3;

  // Steps of the conversion. Each search keeps Cs on node A for the cycle after its last strobe, so
  // that the comparator's kick has left node A before Cs leaves it; the residue's plates then move
  // half a cycle after node A's switches open.
  always_comb begin
    sample = cycle <= 7'd22;
    phase_1 = cycle >= 7'd23 && cycle <= 7'd39;
    residue_2 = cycle >= 7'd40 && cycle <= 7'd42;
    reset_2 = cycle >= 7'd44 && cycle <= 7'd46;
    phase_2 = cycle >= 7'd47 && cycle <= 7'd70;
    residue_3 = cycle >= 7'd71 && cycle <= 7'd73;
    reset_3 = cycle >= 7'd75 && cycle <= 7'd77;
  end

  // Bit under trial, 3 outside a search; strobe cycles end each bit slot. The transfers of phases 2
  // and 3 leave the ladder at code 4, bit 2's trial code, so bit 2 is strobed in the first cycle
  // after them and its cycles go to bits 1 and 0. In the cycle after the last strobe of phases 1
  // and 2 the ladder stays at bit 0's trial code while the kick settles, and moves to the decided
  // code only once Cs has left node A.
  always_comb begin
    if ((cycle >= 7'd27 && cycle <= 7'd30) || cycle == 7'd55 || cycle == 7'd86)
      trial = 2'd2;
    else if ((cycle >= 7'd31 && cycle <= 7'd34) || (cycle >= 7'd56 && cycle <= 7'd62) ||
             (cycle >= 7'd87 && cycle <= 7'd92))
      trial = 2'd1;
    else if ((cycle >= 7'd35 && cycle <= 7'd39) || (cycle >= 7'd63 && cycle <= 7'd70) ||
             (cycle >= 7'd93 && cycle <= 7'd97))
      trial = 2'd0;
    else
      trial = 2'd3;

    settling = cycle == 7'd39 || cycle == 7'd70;

    case (cycle)
      7'd30, 7'd34, 7'd38, 7'd55, 7'd62, 7'd69, 7'd86, 7'd92, 7'd97: strobe = 1'b1;
      default: strobe = 1'b0;
    endcase
  end

  // ladder at mid scale while sampling, resetting and transferring
  assign mid_scale = cycle <= 7'd26 || (cycle >= 7'd44 && cycle <= 7'd54) || (cycle >= 7'd75 && cycle <= 7'd85);

  // switch states ahead of the ladder code, in the order of the controller's output ports
  assign plates = {
    cycle <= 7'd21 || reset_2 || reset_3,
    cycle >= 7'd23,
    sample,
    cycle <= 7'd39 || phase_2 || cycle >= 7'd78,
    residue_2 || residue_3,
    phase_2 || cycle >= 7'd78,
    cycle <= 7'd42 || residue_3,
    sample,
    phase_1,
    (cycle >= 7'd48 && cycle <= 7'd70) || cycle >= 7'd79,
    residue_2 || residue_3,
    cycle <= 7'd39 || (cycle >= 7'd48 && cycle <= 7'd70) || cycle >= 7'd79,
    cycle <= 7'd20 || (cycle >= 7'd44 && cycle <= 7'd45) || (cycle >= 7'd75 && cycle <= 7'd76)
  };

  // cmfb clocks, one phase a cycle
  assign cmfb = {~cycle[0], cycle[0]};

endmodule
