`timescale 1ns / 1ps

// Converts each input of +inputs=FILE (mV, one a line) in turn and writes "input_mv code" lines to
// +codes=FILE. The input changes when VALID rises, in the margin cycles before the next sample.
// +trace=FILE writes the first conversion's output at the convert bench's eleven reads.
module conversions_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp;
  logic [2:0] trim;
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

  real inputs_mv[$];
  integer codes_file;

  initial begin
    string inputs_path;
    string codes_path;
    integer file;
    integer found;
    integer trim_code;
    real value;

    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "no +inputs=FILE");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes=FILE");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "no +trim=CODE");
    trim = trim_code[2:0];

    file = $fopen(inputs_path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", inputs_path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%f\n", value);
      if (found == 1) inputs_mv.push_back(value);
      else if (found != -1) $fatal(1, "unreadable line in %0s", inputs_path);
    end
    $fclose(file);
    if (inputs_mv.size() == 0) $fatal(1, "%0s holds no input", inputs_path);

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "cannot write %0s", codes_path);

    // reset released 0.2 us after a rising edge, as on the transistor bench
    rst_n = 1'bx;
    vin_v = inputs_mv[0] / 1000.0;
    #1 rst_n = 1'b0;
    #2199 rst_n = 1'b1;

    foreach (inputs_mv[index]) begin
      @(posedge valid);
      #1;
      $fdisplay(codes_file, "%.6f %0d", inputs_mv[index], dout);
      if (index + 1 < inputs_mv.size()) vin_v = inputs_mv[index + 1] / 1000.0;
    end
    $fclose(codes_file);
    $finish;
  end

  // The convert bench reads its output 50 ns before the rising edge of each strobe cycle and 450 ns
  // after the rising edge of the cycle that ends each residue sample. The model's clock is not aligned
  // with the bench's, so each read is timed from the edge that begins cycle 1.
  localparam int Reads = 11;
  int read_cycle[Reads];
  int read_after_ns[Reads];

  initial begin
    string trace_path;
    integer trace_file;
    real cycle_1_ns;
    read_cycle = '{30, 34, 38, 43, 55, 62, 69, 74, 86, 92, 97};
    read_after_ns = '{-50, -50, -50, 450, -50, -50, -50, 450, -50, -50, -50};
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "cannot write %0s", trace_path);
      @(posedge rst_n);
      wait (digital.ctrl.count == 7'd1);
      cycle_1_ns = $realtime;
      for (int index = 0; index < Reads; index++) begin
        #(cycle_1_ns + (read_cycle[index] - 1) * 1000.0 + read_after_ns[index] - $realtime);
        $fdisplay(trace_file, "%0d %0d %.9f", read_cycle[index], read_after_ns[index], analog.output_now());
      end
      $fclose(trace_file);
    end
  end

endmodule
