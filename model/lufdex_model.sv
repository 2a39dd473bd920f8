// Real-number model of the Lufdex bin channel, built around its own sequencer.
`timescale 1ns / 1ps

module lufdex_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       len16,
    input  logic [3:0] bin,
    input  logic [4:0] trim_i,
    input  logic [4:0] trim_q,
    input  real        inp,     // V, common mode 0.65 V
    input  real        inn,
    output real        outip,   // V, common mode 0.46 vdd
    output real        outin,
    output real        outqp,
    output real        outqn,
    output logic       valid
);

  // PARAMETER TABLE
  // Each length (index 0 for 8 points, 1 for 16) has PER_LENGTH scalars and a product table of
  // LEVELS x POINTS currents over a uniform input grid.
  localparam int LEVELS = 5;
  localparam int POINTS = 49;
  localparam int GLOBALS = 3;
  localparam int PER_LENGTH = 16;
  localparam int TABLE_BASE = GLOBALS + 2 * PER_LENGTH;
  localparam int COUNT = TABLE_BASE + 2 * LEVELS * POINTS;
  localparam real NOISE_STEP_NS = 1.0;
  localparam real OUTPUT_CM_SHARE = 0.46;

  string names [0:COUNT-1];
  real   values [0:COUNT-1];
  bit    given [0:COUNT-1];

  real vdd, product_start, product_step;
  real vc [0:1];            // coefficient line centre
  real span [0:1];          // line difference at full scale, a
  real level [0:1][0:LEVELS-1];  // line difference of each select over a
  real trim_unit [0:1];     // I_u, signed as the product current
  real offset_i [0:1];      // residual current after the chop, I side
  real offset_q [0:1];
  real ci [0:1];            // integrating capacitor per side
  real ota_gain [0:1];
  real sum_share [0:1];     // share of the product current that reaches C_I
  real swing [0:1];         // differential output limit
  real noise_full [0:1];    // product current noise density at full-scale coefficient, A/sqrt(Hz)
  real noise_zero [0:1];    // same at zero coefficient
  real coeff_delay [0:1];   // from a select or chop change to the coefficient at the quad
  real product [0:1][0:LEVELS-1][0:POINTS-1];  // differential product current, A

  bit ready = 0;
  integer seed = 1;

  // SEQUENCER
  logic [4:0] sel_i, sel_q;
  logic       neg_i, neg_q, chop, rst_int;

  lufdex_seq seq (
      .clk(clk), .rst_n(rst_n), .len16(len16), .bin(bin),
      .sel_i(sel_i), .neg_i(neg_i), .sel_q(sel_q), .neg_q(neg_q),
      .chop(chop), .rst_int(rst_int), .valid(valid)
  );

  // NAMES AND NOMINAL VALUES
  function automatic int length_base(int length);
    return GLOBALS + length * PER_LENGTH;
  endfunction

  function automatic int table_index(int length, int select, int point);
    return TABLE_BASE + (length * LEVELS + select) * POINTS + point;
  endfunction

  task automatic set_names;
    string suffix;
    names[0] = "vdd";
    names[1] = "product_start";
    names[2] = "product_step";
    for (int length = 0; length < 2; length++) begin
      suffix = length ? "16" : "8";
      names[length_base(length) + 0]  = {"vc_", suffix};
      names[length_base(length) + 1]  = {"span_", suffix};
      names[length_base(length) + 2]  = {"level1_", suffix};
      names[length_base(length) + 3]  = {"level2_", suffix};
      names[length_base(length) + 4]  = {"level3_", suffix};
      names[length_base(length) + 5]  = {"level4_", suffix};
      names[length_base(length) + 6]  = {"trim_unit_", suffix};
      names[length_base(length) + 7]  = {"offset_i_", suffix};
      names[length_base(length) + 8]  = {"offset_q_", suffix};
      names[length_base(length) + 9]  = {"ci_", suffix};
      names[length_base(length) + 10] = {"ota_gain_", suffix};
      names[length_base(length) + 11] = {"swing_", suffix};
      names[length_base(length) + 12] = {"noise_full_", suffix};
      names[length_base(length) + 13] = {"noise_zero_", suffix};
      names[length_base(length) + 14] = {"coeff_delay_", suffix};
      names[length_base(length) + 15] = {"sum_share_", suffix};
      for (int select = 0; select < LEVELS; select++)
        for (int point = 0; point < POINTS; point++)
          names[table_index(length, select, point)] =
              $sformatf("product%s_level%0d_point%02d", suffix, select, point);
    end
  endtask

  // Design values: G_fs 24 and 12 uA/V, C_I 2 and 4 pF, ideal taps, no offset and no noise.
  task automatic set_nominal;
    real gain, input_v;
    real ideal [0:LEVELS-1];
    ideal[0] = 1.0;
    ideal[1] = 0.924;
    ideal[2] = 0.707;
    ideal[3] = 0.383;
    ideal[4] = 0.0;
    values[0] = 1.2;
    values[1] = -0.6;
    values[2] = 0.025;
    for (int length = 0; length < 2; length++) begin
      gain = length ? 12e-6 : 24e-6;
      values[length_base(length) + 0]  = 0.55;
      values[length_base(length) + 1]  = 0.06;
      for (int select = 1; select < LEVELS; select++)
        values[length_base(length) + 1 + select] = ideal[select];
      values[length_base(length) + 6]  = length ? 3e-9 : 6e-9;
      values[length_base(length) + 7]  = 0.0;
      values[length_base(length) + 8]  = 0.0;
      values[length_base(length) + 9]  = length ? 4e-12 : 2e-12;
      values[length_base(length) + 10] = 1e6;
      values[length_base(length) + 11] = 0.3;
      values[length_base(length) + 12] = 0.0;
      values[length_base(length) + 13] = 0.0;
      values[length_base(length) + 14] = 0.0;
      values[length_base(length) + 15] = 1.0;
      for (int select = 0; select < LEVELS; select++)
        for (int point = 0; point < POINTS; point++) begin
          input_v = values[1] + point * values[2];
          values[table_index(length, select, point)] = gain * ideal[select] * input_v;
        end
    end
  endtask

  // PARAMETER FILE
  function automatic int find_name(string name);
    for (int index = 0; index < COUNT; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  task automatic read_parameters(string path);
    integer file, fields, index, number;
    string line, name, extra;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lufdex_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#" || line[position] == 8'd10 || line[position] == 8'd13) begin
          line = line.substr(0, position - 1);
          break;
        end
      name = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 && name == "") continue;  // blank or comment line
      if (fields != 2) $fatal(1, "lufdex_model: %s:%0d: expected one name and one number", path, number);
      index = find_name(name);
      if (index < 0) $fatal(1, "lufdex_model: %s:%0d: unknown parameter %s", path, number, name);
      if (given[index]) $fatal(1, "lufdex_model: %s:%0d: %s given twice", path, number, name);
      values[index] = value;
      given[index] = 1;
    end
    $fclose(file);
    for (int index = 0; index < COUNT; index++)
      if (!given[index]) $fatal(1, "lufdex_model: %s gives no %s", path, names[index]);
  endtask

  task automatic unpack;
    vdd = values[0];
    product_start = values[1];
    product_step = values[2];
    for (int length = 0; length < 2; length++) begin
      vc[length]         = values[length_base(length) + 0];
      span[length]       = values[length_base(length) + 1];
      level[length][0]   = 1.0;
      for (int select = 1; select < LEVELS; select++)
        level[length][select] = values[length_base(length) + 1 + select];
      trim_unit[length]  = values[length_base(length) + 6];
      offset_i[length]   = values[length_base(length) + 7];
      offset_q[length]   = values[length_base(length) + 8];
      ci[length]         = values[length_base(length) + 9];
      ota_gain[length]   = values[length_base(length) + 10];
      swing[length]      = values[length_base(length) + 11];
      noise_full[length] = values[length_base(length) + 12];
      noise_zero[length] = values[length_base(length) + 13];
      coeff_delay[length] = values[length_base(length) + 14];
      sum_share[length]  = values[length_base(length) + 15];
      for (int select = 0; select < LEVELS; select++)
        for (int point = 0; point < POINTS; point++)
          product[length][select][point] = values[table_index(length, select, point)];
    end
    if (product_step <= 0.0) $fatal(1, "lufdex_model: product_step must be positive");
    for (int length = 0; length < 2; length++) begin
      if (span[length] <= 0.0 || ci[length] <= 0.0 || ota_gain[length] <= 0.0 || swing[length] <= 0.0)
        $fatal(1, "lufdex_model: span, ci, ota_gain and swing must be positive");
      if (coeff_delay[length] < 0.0) $fatal(1, "lufdex_model: coeff_delay must not be negative");
      if (sum_share[length] <= 0.0 || sum_share[length] > 1.0)
        $fatal(1, "lufdex_model: sum_share must lie in (0, 1]");
      for (int select = 1; select < LEVELS; select++)
        if (level[length][select] >= level[length][select - 1])
          $fatal(1, "lufdex_model: coefficient levels must fall from select 0 to select 4");
    end
  endtask

  initial begin
    string path;
    set_names();
    set_nominal();
    if ($value$plusargs("lufdex_params=%s", path)) read_parameters(path);
    if ($value$plusargs("lufdex_seed=%d", seed)) ;
    unpack();
    ready = 1;
  end

  // COEFFICIENT LINES
  function automatic real select_level(int length, logic [4:0] sel);
    if ($isunknown(sel)) return 0.0;
    for (int select = 0; select < LEVELS; select++)
      if (sel == (5'b00001 << select)) return level[length][select];
    return 0.0;
  endfunction

  // Line difference cp - cn, with the sign of neg XOR chop as the swap sets it.
  function automatic real line_difference(int length, logic [4:0] sel, logic neg, logic chopped);
    real magnitude, cp, cn;
    magnitude = select_level(length, sel);
    if ((neg ^ chopped) === 1'b1) magnitude = -magnitude;
    cp = vc[length] + span[length] / 2 * magnitude;
    cn = vc[length] - span[length] / 2 * magnitude;
    return cp - cn;
  endfunction

  // MULTIPLIER
  function automatic real table_row(int length, int select, real input_v);
    real position, share;
    int below;
    position = (input_v - product_start) / product_step;
    if (position < 0.0) position = 0.0;
    if (position > POINTS - 1) position = POINTS - 1;
    below = $rtoi(position);
    if (below > POINTS - 2) below = POINTS - 2;
    share = position - below;
    return (1.0 - share) * product[length][select][below] + share * product[length][select][below + 1];
  endfunction

  // Measured transfer at chop 0, interpolated between the levels; odd in the coefficient,
  // because swapping the lines swaps the quad's drains.
  function automatic real transfer(int length, real input_v, real difference);
    real magnitude, share, result;
    magnitude = (difference < 0.0 ? -difference : difference) / span[length];
    if (magnitude >= level[length][0]) result = table_row(length, 0, input_v);
    else if (magnitude <= level[length][LEVELS-1]) result = table_row(length, LEVELS - 1, input_v);
    else begin
      result = 0.0;
      for (int select = 0; select < LEVELS - 1; select++)
        if (magnitude >= level[length][select + 1]) begin
          share = (magnitude - level[length][select + 1]) / (level[length][select] - level[length][select + 1]);
          result = share * table_row(length, select, input_v)
                 + (1.0 - share) * table_row(length, select + 1, input_v);
          break;
        end
    end
    return difference < 0.0 ? -result : result;
  endfunction

  function automatic real trim_current(int length, logic [4:0] code);
    if ($isunknown(code)) return 0.0;
    return (2.0 * code - 31.0) * trim_unit[length];
  endfunction

  function automatic real noise_density(int length, real difference);
    real magnitude;
    magnitude = difference / span[length];
    return $sqrt(noise_zero[length] ** 2
                 + (noise_full[length] ** 2 - noise_zero[length] ** 2) * magnitude ** 2);
  endfunction

  // COEFFICIENT DELAY
  // The coefficient that the quad sees follows a select or chop change after coeff_delay,
  // while the chop swap at the quad's drains reverses the output at once. The delay comes from
  // the product current of a coefficient generator driving a multiplier, so it holds the
  // lines' settling and the quad's own lag as one figure.
  real target_i = 0.0, target_q = 0.0;

  always @(sel_i, neg_i, sel_q, neg_q, chop, len16)
    if (ready) begin
      target_i <= #(coeff_delay[len16 === 1'b1] * 1e9) line_difference(len16 === 1'b1, sel_i, neg_i, chop);
      target_q <= #(coeff_delay[len16 === 1'b1] * 1e9) line_difference(len16 === 1'b1, sel_q, neg_q, chop);
    end

  // INTEGRATORS
  real input_held = 0.0;                  // held since last_s
  real line_i = 0.0, line_q = 0.0;        // line differences seen by the quads
  real fixed_i = 0.0, fixed_q = 0.0;      // trim and residual currents
  real noise_i = 0.0, noise_q = 0.0;
  real chop_sign = 1.0;
  real out_i = 0.0, out_q = 0.0;          // differential outputs
  real last_s = 0.0;
  bit  resetting = 1;
  int  length_held = 0;

  function automatic real limit(real value, real bound);
    if (value > bound) return bound;
    if (value < -bound) return -bound;
    return value;
  endfunction

  // Integrate the held state up to now, then take the present inputs. The OTA needs an input
  // voltage to carry the current, and part of the product current leaks through the
  // multiplier's output conductance at that voltage, so only sum_share of it reaches C_I.
  task automatic advance;
    real now_s, step_s, charge_share, current_i, current_q;
    now_s = $realtime * 1e-9;
    step_s = now_s - last_s;
    if (step_s > 0.0) begin
      if (resetting) begin
        out_i = 0.0;
        out_q = 0.0;
      end else begin
        current_i = chop_sign * transfer(length_held, input_held, line_i) + fixed_i + noise_i;
        current_q = chop_sign * transfer(length_held, input_held, line_q) + fixed_q + noise_q;
        charge_share = step_s * sum_share[length_held] / (ci[length_held] * (1.0 + 1.0 / ota_gain[length_held]));
        out_i = limit(out_i + current_i * charge_share, swing[length_held]);
        out_q = limit(out_q + current_q * charge_share, swing[length_held]);
      end
    end
    last_s = now_s;

    length_held = (len16 === 1'b1) ? 1 : 0;
    resetting = (rst_int !== 1'b0);
    input_held = inp - inn;
    chop_sign = (chop === 1'b1) ? -1.0 : 1.0;
    line_i = target_i;
    line_q = target_q;
    fixed_i = trim_current(length_held, trim_i) + offset_i[length_held];
    fixed_q = trim_current(length_held, trim_q) + offset_q[length_held];

    outip = OUTPUT_CM_SHARE * vdd + out_i / 2;
    outin = OUTPUT_CM_SHARE * vdd - out_i / 2;
    outqp = OUTPUT_CM_SHARE * vdd + out_q / 2;
    outqn = OUTPUT_CM_SHARE * vdd - out_q / 2;
  endtask

  always @(inp, inn, chop, rst_int, len16, trim_i, trim_q, target_i, target_q)
    if (ready) advance();

  // NOISE
  // White product current held for NOISE_STEP_NS, so its one-sided density is sigma^2 2 step.
  initial begin
    real scale;
    wait (ready);
    target_i = line_difference(len16 === 1'b1, sel_i, neg_i, chop);
    target_q = line_difference(len16 === 1'b1, sel_q, neg_q, chop);
    advance();
    forever begin
      #(NOISE_STEP_NS);
      advance();
      scale = 1.0 / $sqrt(2.0 * NOISE_STEP_NS * 1e-9) * 1e-6;
      noise_i = noise_density(length_held, line_i) * scale * $dist_normal(seed, 0, 1000000);
      noise_q = noise_density(length_held, line_q) * scale * $dist_normal(seed, 0, 1000000);
    end
  end

endmodule
