// Self-checking bench of the sequencer inside the channel model, with the model's bins against a DFT.
`timescale 1ns / 1ps

module lufdex_tb;

  localparam real PI = 3.14159265358979;
  localparam real CM_IN = 0.65;
  localparam real CARRIER_V = 0.05;
  localparam real DC_V = -0.04;
  localparam real STEP_NS = 5.0;      // input held for one step
  localparam real LEVEL_TOL = 0.005;  // table levels against cos and sin
  localparam int  SYMBOLS = 4;        // read per bin, one for each stimulus
  localparam int  MAX_CYCLES = 4000;
  localparam int  MAX_REPORTS = 40;

  // Bin tolerance against the DFT below. With its default parameters the model departs from it
  // only by its table rounded to three places (at most 3.2e-4 of a coefficient, under 0.08 mV on
  // the largest bin here) and by its OTA gain of 1e6 (1e-6 of a bin), and it integrates the held
  // input steps exactly. The bound is under a quarter of the trim unit's share of a bin (1.2 mV),
  // which the bench must resolve.
  localparam real BIN_TOL_V = 0.25e-3;
  localparam real BIN_TOL_REL = 1e-3;

  // DUT
  logic       clk = 1'b0;
  logic       rst_n;
  logic       len16 = 1'b0;
  logic [3:0] bin = 4'd0;
  logic [4:0] trim_i = 5'd16;  // one unit up
  logic [4:0] trim_q = 5'd15;  // one unit down
  real        inp = CM_IN;
  real        inn = CM_IN;
  real        outip, outin, outqp, outqn;
  logic       valid;

  lufdex_model dut (
      .clk(clk),
      .rst_n(rst_n),
      .len16(len16),
      .bin(bin),
      .trim_i(trim_i),
      .trim_q(trim_q),
      .inp(inp),
      .inn(inn),
      .outip(outip),
      .outin(outin),
      .outqp(outqp),
      .outqn(outqn),
      .valid(valid)
  );

  real period = 50.0;
  int  cycles = 0;

  always #(period / 2.0) clk = !clk;

  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "bench ran past %0d cycles", MAX_CYCLES);
  end

  // REFERENCE SEQUENCE
  int       rises = 0;         // rising edges since reset release
  int       piece = 0, symbol = 0;
  real      cos_ref = 0.0, sin_ref = 0.0;  // coefficients of the piece, zero outside the useful ones
  logic     chop_ref = 1'b0;
  realtime  first_edge;        // edge that started P0 of symbol 0
  realtime  useful_edge;       // edge that ended the last integrator reset

  function automatic int points();
    return len16 ? 16 : 8;
  endfunction

  function automatic int prefix();
    return points() / 4;
  endfunction

  function automatic int symbol_pieces();
    return points() + prefix();
  endfunction

  function automatic int bin_index();
    return len16 ? int'(bin) : int'(bin[2:0]);
  endfunction

  function automatic bit running();
    return rst_n === 1'b1 && rises > 0;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    cos_ref = 0.0;
    sin_ref = 0.0;
    if (!rst_n) rises = 0;
    else begin
      if (rises == 0) first_edge = $realtime;
      rises++;
      piece = (rises - 1) % symbol_pieces();
      symbol = (rises - 1) / symbol_pieces();
      if (piece == prefix()) useful_edge = $realtime;
      if (piece >= prefix()) begin
        cos_ref = $cos(2.0 * PI * (piece - prefix()) * bin_index() / points());
        sin_ref = -$sin(2.0 * PI * (piece - prefix()) * bin_index() / points());
      end
    end
  end

  always @(negedge clk or negedge rst_n)
    if (!rst_n) chop_ref <= 1'b0;
    else chop_ref <= !chop_ref;

  // REPORTING
  int failures = 0;

  function automatic string where();
    if (!running()) return $sformatf("t=%0t %0d points k=%0d in reset", $realtime, points(), bin_index());
    return $sformatf("t=%0t %0d points k=%0d symbol %0d piece %0d", $realtime, points(), bin_index(),
                     symbol, piece);
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_REPORTS) $display("FAIL %s: %s", where(), message);
  endtask

  // COEFFICIENT LINES
  function automatic real level(input logic [4:0] select);
    case (select)
      5'b00001: return 1.0;
      5'b00010: return 0.924;
      5'b00100: return 0.707;
      5'b01000: return 0.383;
      default:  return 0.0;
    endcase
  endfunction

  // The coefficient lines carry the sign neg XOR chop, and the quad's swap turns it back.
  task automatic check_line(input string name, input logic [4:0] select, input logic negative,
                            input real expected);
    real line, want;
    if ($countones(select) != 1 || $isunknown(select)) begin
      fail($sformatf("%s select %b is not one-hot", name, select));
      return;
    end
    if ($isunknown(negative)) begin
      fail($sformatf("%s sign is %b", name, negative));
      return;
    end
    line = ((negative ^ dut.seq.chop) ? -1.0 : 1.0) * level(select);
    want = (chop_ref ? -1.0 : 1.0) * expected;
    if (line > want + LEVEL_TOL || line < want - LEVEL_TOL)
      fail($sformatf("%s line %0.3f (select %b, neg %b, chop %b), expected %0.3f", name, line, select,
                     negative, dut.seq.chop, want));
  endtask

  task automatic check_bit(input string name, input logic actual, input logic expected);
    if (actual !== expected) fail($sformatf("%s is %b, expected %b", name, actual, expected));
  endtask

  // MODEL BINS
  real acc_i = 0.0, acc_q = 0.0;  // volt-seconds of the symbol now integrating
  real bin_i = 0.0, bin_q = 0.0;  // of the last complete symbol
  real signal = 0.0;

  // Design values of G_fs, C_I and the trim unit I_u
  function automatic real capacitance();
    return len16 ? 4e-12 : 2e-12;
  endfunction

  function automatic real gain();
    return (len16 ? 12e-6 : 24e-6) / capacitance();
  endfunction

  // The trim current integrates from the end of the reset to the read.
  function automatic real trim_output(input logic [4:0] code);
    return (2.0 * code - 31.0) * (len16 ? 3e-9 : 6e-9) * ($realtime - useful_edge) * 1e-9 / capacitance();
  endfunction

  function automatic real output_i();
    return outip - outin;
  endfunction

  function automatic real output_q();
    return outqp - outqn;
  endfunction

  real worst_error = 0.0;

  task automatic check_output(input string name, input real actual, input real expected);
    real tolerance;
    if (actual - expected > worst_error) worst_error = actual - expected;
    if (expected - actual > worst_error) worst_error = expected - actual;
    tolerance = BIN_TOL_V + BIN_TOL_REL * (expected < 0.0 ? -expected : expected);
    if (actual > expected + tolerance || actual < expected - tolerance)
      fail($sformatf("%s bin %0.5f V, expected %0.5f V", name, actual, expected));
  endtask

  // CHECK POINTS
  // Every half piece is checked a quarter piece after its edge, which for P0 is the instant at
  // which the next stage reads the bin.
  task automatic check_piece(input bit second_half);
    logic rst_int_ref, valid_ref;
    rst_int_ref = 1'b1;
    valid_ref = 1'b0;
    if (running()) begin
      rst_int_ref = piece == 0 ? symbol == 0 : piece < prefix();
      valid_ref = piece == 0 && symbol > 0;
    end
    check_line("cos", dut.seq.sel_i, dut.seq.neg_i, cos_ref);
    check_line("-sin", dut.seq.sel_q, dut.seq.neg_q, sin_ref);
    check_bit("chop", dut.seq.chop, chop_ref);
    check_bit("rst_int", dut.seq.rst_int, rst_int_ref);
    check_bit("valid", dut.seq.valid, valid_ref);
    check_bit("model valid", valid, valid_ref);
    if (valid_ref && !second_half) begin
      check_output("I", output_i(), gain() * bin_i + trim_output(trim_i));
      check_output("Q", output_q(), gain() * bin_q + trim_output(trim_q));
    end
    if (rst_int_ref && second_half) begin
      check_output("I in reset", output_i(), 0.0);
      check_output("Q in reset", output_q(), 0.0);
    end
  endtask

  initial
    forever begin
      @(posedge clk);
      #(period / 4.0) check_piece(1'b0);
      @(negedge clk);
      #(period / 4.0) check_piece(1'b1);
    end

  // REGISTERED OUTPUTS
  realtime last_rise = 0, last_fall = 0, last_reset = 0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(dut.seq.sel_i or dut.seq.neg_i or dut.seq.sel_q or dut.seq.neg_q or dut.seq.rst_int or
           dut.seq.valid)
    if ($realtime != last_rise && $realtime != last_reset) fail("output changed between rising edges");

  always @(dut.seq.chop)
    if ($realtime != last_fall && $realtime != last_reset) fail("chop changed off a falling edge");

  // STIMULUS
  // The signal's symbol starts 10 ns after the edge of its P0, and cycles through a carrier at the
  // bin in cos and in sin, a DC level and a carrier at the next bin. The input is held for each
  // step, so the reference takes each step's area at its middle, where no clock edge falls.
  real symbol_ns, prefix_ns, useful_ns, since_start, phase;
  int  signal_symbol, last_symbol = -1;

  initial
    forever begin
      signal = 0.0;
      since_start = $realtime + STEP_NS / 2.0 - first_edge - 10.0;
      if (running() && since_start > 0.0) begin
        signal_symbol = int'($floor(since_start / symbol_ns));
        phase = 2.0 * PI * (since_start - signal_symbol * symbol_ns - prefix_ns) / useful_ns;
        case (signal_symbol % 4)
          0: signal = CARRIER_V * $cos(bin_index() * phase);
          1: signal = CARRIER_V * $sin(bin_index() * phase);
          2: signal = DC_V;
          default: signal = CARRIER_V * $cos(((bin_index() + 1) % points()) * phase);
        endcase
      end
      inp = CM_IN + signal / 2.0;
      inn = CM_IN - signal / 2.0;
      #(STEP_NS / 2.0);

      if (!running()) begin
        acc_i = 0.0;
        acc_q = 0.0;
        last_symbol = -1;
      end else begin
        if (symbol != last_symbol) begin
          bin_i = acc_i;
          bin_q = acc_q;
          acc_i = 0.0;
          acc_q = 0.0;
          last_symbol = symbol;
        end
        acc_i += signal * STEP_NS * 1e-9 * cos_ref;
        acc_q += signal * STEP_NS * 1e-9 * sin_ref;
      end
      #(STEP_NS / 2.0);
    end

  // SEQUENCE
  // Reset is released in the second half of the clock period for even bins and in the first half
  // for odd ones, so chop starts P0 in either state.
  task automatic restart(input bit sixteen, input int index);
    @(posedge clk);
    #(period / 4.0);
    len16 = sixteen;
    bin = index[3:0];
    if (!sixteen && index[0]) bin[3] = 1'b1;  // ignored at 8 points
    repeat (2) @(posedge clk);
    if (index % 2 == 0) @(negedge clk);
    #(period / 4.0) rst_n = 1'b1;
  endtask

  // Reset comes in mid-piece of the symbol after the last one read, at a piece that moves with
  // the bin, and must zero the coefficients and reset the integrators at once. The model zeroes
  // its outputs at its next time step, so they are read 5 ns after the assertion.
  task automatic reset_mid_symbol(input int index);
    repeat (SYMBOLS * symbol_pieces() + 1 + index % symbol_pieces()) @(posedge clk);
    #(period * 0.3) rst_n = 1'b0;
    #1.0;
    check_line("cos after reset", dut.seq.sel_i, dut.seq.neg_i, 0.0);
    check_line("-sin after reset", dut.seq.sel_q, dut.seq.neg_q, 0.0);
    check_bit("rst_int after reset", dut.seq.rst_int, 1'b1);
    check_bit("valid after reset", dut.seq.valid, 1'b0);
    check_bit("chop after reset", dut.seq.chop, 1'b0);
    #4.0;
    check_output("I after reset", output_i(), 0.0);
    check_output("Q after reset", output_q(), 0.0);
  endtask

  task automatic run_bin(input bit sixteen, input int index);
    if (sixteen != len16) period = sixteen ? 100.0 : 50.0;
    symbol_ns = (sixteen ? 20 : 10) * period;
    prefix_ns = (sixteen ? 4 : 2) * period;
    useful_ns = (sixteen ? 16 : 8) * period;
    restart(sixteen, index);
    reset_mid_symbol(index);
  endtask

  initial begin
    #1.0 rst_n = 1'b0;
    for (int index = 0; index < 8; index++) run_bin(1'b0, index);
    for (int index = 0; index < 16; index++) run_bin(1'b1, index);
    for (int index = 1; index < 4; index += 2) run_bin(1'b0, index);
    $display("largest bin error %0.4f mV", 1e3 * worst_error);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
