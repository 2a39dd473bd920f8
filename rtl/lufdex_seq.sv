// Steps the coefficient phase of one bin and times readout, reset and chop.
`timescale 1ns / 1ps

module lufdex_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       len16,    // 0: 8 points, 1: 16 points; changed only in reset
    input  logic [3:0] bin,      // bin index k, bit 3 ignored at 8 points
    output logic [4:0] sel_i,    // one-hot magnitude of cos: 1, 0.924, 0.707, 0.383, 0
    output logic       neg_i,
    output logic [4:0] sel_q,    // one-hot magnitude of -sin
    output logic       neg_q,
    output logic       chop,     // toggles on every falling edge
    output logic       rst_int,  // integrator reset
    output logic       valid     // bin of the last symbol readable
);

  localparam logic [4:0] SEL_ZERO = 5'b10000;

  logic [4:0] piece;    // piece of the symbol now on the outputs
  logic [3:0] phase;    // m = n k mod N, in sixteenths of a turn
  logic       started;  // a symbol has begun since reset

  logic [4:0] prefix_len, last_piece, piece_next;
  logic [3:0] step, phase_next, phase_q;
  logic       useful_next;

  assign step = len16 ? bin : {bin[2:0], 1'b0};  // sixteenths per useful piece

  // NEXT PIECE
  always_comb begin
    prefix_len  = len16 ? 5'd4 : 5'd2;
    last_piece  = len16 ? 5'd19 : 5'd9;
    piece_next  = (!started || piece >= last_piece) ? 5'd0 : piece + 5'd1;
    useful_next = piece_next >= prefix_len;
    if (!useful_next || piece_next == prefix_len) phase_next = 4'd0;
    else phase_next = phase + step;
    phase_q = phase_next + 4'd4;  // -sin is cos a quarter turn on
  end

  // COEFFICIENT TABLE
  function automatic logic [4:0] magnitude(input logic [2:0] m);
    logic [2:0] folded;
    folded = m;
    if (folded > 3'd4) folded = 3'd0 - folded;  // 8 - folded, in three bits
    return 5'b00001 << folded;
  endfunction

  function automatic logic negative(input logic [3:0] m);
    return (m > 4'd4) && (m < 4'd12);
  endfunction

  // PIECE AND OUTPUT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      piece   <= 5'd0;
      phase   <= 4'd0;
      started <= 1'b0;
      sel_i   <= SEL_ZERO;
      neg_i   <= 1'b0;
      sel_q   <= SEL_ZERO;
      neg_q   <= 1'b0;
      rst_int <= 1'b1;
      valid   <= 1'b0;
    end else begin
      piece   <= piece_next;
      phase   <= phase_next;
      started <= 1'b1;
      valid   <= (piece_next == 5'd0) && started;
      rst_int <= (piece_next == 5'd0) ? !started : !useful_next;
      if (useful_next) begin
        sel_i <= magnitude(phase_next[2:0]);
        neg_i <= negative(phase_next);
        sel_q <= magnitude(phase_q[2:0]);
        neg_q <= negative(phase_q);
      end else begin
        sel_i <= SEL_ZERO;
        neg_i <= 1'b0;
        sel_q <= SEL_ZERO;
        neg_q <= 1'b0;
      end
    end
  end

  // CHOP
  // Toggled on the falling edge so that every piece spends half its time in each state.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) chop <= 1'b0;
    else chop <= !chop;
  end

endmodule
