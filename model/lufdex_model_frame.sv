// Plays a recorded input into the channel model and writes the bins at every read instant.
`timescale 1ns / 1ps

module lufdex_model_frame;

  localparam real INPUT_CM_V = 0.65;

  logic       clk = 0, rst_n = 0, len16 = 0;
  logic [3:0] bin = 4'd1;
  logic [4:0] trim_i = 5'd16, trim_q = 5'd16;
  real        inp = INPUT_CM_V, inn = INPUT_CM_V;
  real        outip, outin, outqp, outqn;
  logic       valid;

  real    first_edge_ns, piece_ns, release_ns, stop_ns, read_share, scale;
  integer code_i, code_q, length_16, bin_index;
  string  stimulus_path, bins_path;
  integer bins_file;
  bit     configured = 0;

  lufdex_model dut (
      .clk(clk), .rst_n(rst_n), .len16(len16), .bin(bin), .trim_i(trim_i), .trim_q(trim_q),
      .inp(inp), .inn(inn), .outip(outip), .outin(outin), .outqp(outqp), .outqn(outqn),
      .valid(valid)
  );

  // SETTINGS
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus");
    if (!$value$plusargs("bins=%s", bins_path)) $fatal(1, "no +bins");
    if (!$value$plusargs("first_edge_ns=%f", first_edge_ns)) $fatal(1, "no +first_edge_ns");
    if (!$value$plusargs("piece_ns=%f", piece_ns)) $fatal(1, "no +piece_ns");
    if (!$value$plusargs("release_ns=%f", release_ns)) $fatal(1, "no +release_ns");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "no +stop_ns");
    if (!$value$plusargs("read_share=%f", read_share)) $fatal(1, "no +read_share");
    if (!$value$plusargs("scale=%f", scale)) $fatal(1, "no +scale");
    if (!$value$plusargs("trim_i=%d", code_i)) $fatal(1, "no +trim_i");
    if (!$value$plusargs("trim_q=%d", code_q)) $fatal(1, "no +trim_q");
    if (!$value$plusargs("len16=%d", length_16)) $fatal(1, "no +len16");
    if (!$value$plusargs("bin=%d", bin_index)) $fatal(1, "no +bin");
    trim_i = code_i[4:0];
    trim_q = code_q[4:0];
    len16 = length_16[0];
    bin = bin_index[3:0];
    if (piece_ns <= 0.0) $fatal(1, "+piece_ns must be positive");
    bins_file = $fopen(bins_path, "w");
    if (bins_file == 0) $fatal(1, "cannot write %s", bins_path);
    configured = 1;
  end

  // CLOCK AND RESET
  initial begin
    wait (configured);
    #(first_edge_ns);
    forever begin
      clk = 1;
      #(piece_ns / 2);
      clk = 0;
      #(piece_ns / 2);
    end
  end

  initial begin
    wait (configured);
    #(release_ns);
    rst_n = 1;
  end

  // INPUT
  // Each line holds a time in ns and the differential input from then on.
  initial begin
    integer file, fields;
    real time_ns, volts;
    wait (configured);
    file = $fopen(stimulus_path, "r");
    if (file == 0) $fatal(1, "cannot read %s", stimulus_path);
    forever begin
      fields = $fscanf(file, "%f %f\n", time_ns, volts);
      if (fields != 2) break;
      if (time_ns > $realtime) #(time_ns - $realtime);
      inp = INPUT_CM_V + scale * volts / 2;
      inn = INPUT_CM_V - scale * volts / 2;
    end
    if (!$feof(file)) $fatal(1, "%s: unreadable line", stimulus_path);
    $fclose(file);
  end

  // READ
  always @(posedge valid) begin
    #(read_share * piece_ns);
    $fdisplay(bins_file, "%.4f %.9e %.9e", $realtime, outip - outin, outqp - outqn);
  end

  initial begin
    wait (configured);
    #(stop_ns);
    $fclose(bins_file);
    $finish;
  end

endmodule
