// Counts unknown sequencer outputs on every clock edge after reset, from an all-unknown start.
`timescale 1ns / 1ps

module lufdex_seq_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int  RESET_CYCLES = 4;
  localparam int  RUN_CYCLES = 50;  // two and a half 16-point symbols

  // Every input starts unknown, and every register of the sequencer with it.
  logic clk, rst_n;
  logic len16_8, len16_16;
  logic [3:0] bin_8, bin_16;

  logic [4:0] sel_i_8, sel_q_8, sel_i_16, sel_q_16;
  logic neg_i_8, neg_q_8, chop_8, rst_int_8, valid_8;
  logic neg_i_16, neg_q_16, chop_16, rst_int_16, valid_16;

  lufdex_seq seq8 (
      .clk(clk),
      .rst_n(rst_n),
      .len16(len16_8),
      .bin(bin_8),
      .sel_i(sel_i_8),
      .neg_i(neg_i_8),
      .sel_q(sel_q_8),
      .neg_q(neg_q_8),
      .chop(chop_8),
      .rst_int(rst_int_8),
      .valid(valid_8)
  );

  lufdex_seq seq16 (
      .clk(clk),
      .rst_n(rst_n),
      .len16(len16_16),
      .bin(bin_16),
      .sel_i(sel_i_16),
      .neg_i(neg_i_16),
      .sel_q(sel_q_16),
      .neg_q(neg_q_16),
      .chop(chop_16),
      .rst_int(rst_int_16),
      .valid(valid_16)
  );

  // COUNT
  int  unknown_outputs = 0;
  bit  counting = 1'b0;
  int  edges = 0;

  task automatic count(input string name, input logic [4:0] value);
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("UNKNOWN t=%0t %s", $realtime, name);
    end
  endtask

  // Outputs are sampled just after each edge, once they have taken the edge.
  always @(clk)
    if (counting) begin
      edges++;
      #1.0;
      count("sel_i_8", sel_i_8);
      count("neg_i_8", neg_i_8);
      count("sel_q_8", sel_q_8);
      count("neg_q_8", neg_q_8);
      count("chop_8", chop_8);
      count("rst_int_8", rst_int_8);
      count("valid_8", valid_8);
      count("sel_i_16", sel_i_16);
      count("neg_i_16", neg_i_16);
      count("sel_q_16", sel_q_16);
      count("neg_q_16", neg_q_16);
      count("chop_16", chop_16);
      count("rst_int_16", rst_int_16);
      count("valid_16", valid_16);
    end

  // SEQUENCE
  // The clock starts only after reset is asserted, and len16 and bin stay unknown for the first
  // reset cycles, as they may at power-up.
  initial begin
    #20.0 rst_n = 1'b0;
    counting = 1'b1;
    #10.0 clk = 1'b0;
    repeat (2 * RESET_CYCLES) #(PERIOD / 2.0) clk = !clk;
    len16_8 = 1'b0;
    len16_16 = 1'b1;
    bin_8 = 4'd3;
    bin_16 = 4'd5;
    repeat (2 * RESET_CYCLES) #(PERIOD / 2.0) clk = !clk;
    #(PERIOD / 4.0) rst_n = 1'b1;
    repeat (2 * RUN_CYCLES) #(PERIOD / 2.0) clk = !clk;
    #(PERIOD / 2.0);
    if (edges != 4 * RESET_CYCLES + 2 * RUN_CYCLES + 1) $fatal(1, "counted %0d clock edges", edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
