`timescale 1ns/1fs

module elmis_model #(
  parameter string PARAMS = "params"
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal,
  input  logic        wr,
  input  logic        stim,
  input  logic [7:0]  code,
  input  logic [3:0]  rsel,
  output logic        busy,
  output logic        err,
  output logic [13:0] rdata
);

  // block parameters, SI units, from the file named by +PARAMS=
  real irst;
  real c_int, c_o;
  real vr, vt, rst_step, start_step;
  real rst_delay, switch_delay, window_err;
  real cmp_offset, cmp_delay, cmp_noise;
  real i_bleed, x_bleed, g_bleed, o_arm_bleed;
  real i_element [12];
  real x_element [12];
  real g_element [12];
  real o_arm [12];
  real i_window [12];
  real i_all, x_all;

  // added to the comparator delay, in ns, by a bench that sweeps the crossing phase
  real phase_shift = 0.0;

  // current into out in A, sunk positive
  real i_out;

  // int at each window start, for the start-step figures
  real window_step, window_margin;

  wire        cmp;
  wire [11:0] sel;
  wire        s_rst, s_dump, s_int, s_elec, mute, cal_on;

  elmis_ctrl ctrl (
    .clk    (clk),
    .rst_n  (rst_n),
    .cal    (cal),
    .code   (code),
    .wr     (wr),
    .stim   (stim),
    .cmp    (cmp),
    .rsel   (rsel),
    .busy   (busy),
    .err    (err),
    .rdata  (rdata),
    .sel    (sel),
    .s_rst  (s_rst),
    .s_dump (s_dump),
    .s_int  (s_int),
    .s_elec (s_elec),
    .mute   (mute),
    .cal_on (cal_on)
  );

  // parameter file

  localparam int SCALAR_COUNT = 19;
  localparam int PARAMETER_COUNT = SCALAR_COUNT + 5 * 12;

  bit loaded = 0;
  bit given [PARAMETER_COUNT];

  // the n-th parameter's name: the scalars, then i_k, x_k, g_k, o_arm_k and i_window_k for k = 0 to 11
  function automatic string parameter_name(integer n);
    case (n)
      0:  return "irst";
      1:  return "c_int";
      2:  return "c_o";
      3:  return "vr";
      4:  return "vt";
      5:  return "rst_step";
      6:  return "start_step";
      7:  return "rst_delay";
      8:  return "switch_delay";
      9:  return "window_err";
      10: return "cmp_offset";
      11: return "cmp_delay";
      12: return "cmp_noise";
      13: return "i_bleed";
      14: return "x_bleed";
      15: return "g_bleed";
      16: return "o_arm_bleed";
      17: return "i_all";
      18: return "x_all";
      default:
        case ((n - SCALAR_COUNT) / 12)
          0: return $sformatf("i_%0d", (n - SCALAR_COUNT) % 12);
          1: return $sformatf("x_%0d", (n - SCALAR_COUNT) % 12);
          2: return $sformatf("g_%0d", (n - SCALAR_COUNT) % 12);
          3: return $sformatf("o_arm_%0d", (n - SCALAR_COUNT) % 12);
          default: return $sformatf("i_window_%0d", (n - SCALAR_COUNT) % 12);
        endcase
    endcase
  endfunction

  task automatic set_parameter(integer n, real value);
    integer k;
    k = (n - SCALAR_COUNT) % 12;
    case (n)
      0:  irst = value;
      1:  c_int = value;
      2:  c_o = value;
      3:  vr = value;
      4:  vt = value;
      5:  rst_step = value;
      6:  start_step = value;
      7:  rst_delay = value;
      8:  switch_delay = value;
      9:  window_err = value;
      10: cmp_offset = value;
      11: cmp_delay = value;
      12: cmp_noise = value;
      13: i_bleed = value;
      14: x_bleed = value;
      15: g_bleed = value;
      16: o_arm_bleed = value;
      17: i_all = value;
      18: x_all = value;
      default:
        case ((n - SCALAR_COUNT) / 12)
          0: i_element[k] = value;
          1: x_element[k] = value;
          2: g_element[k] = value;
          3: o_arm[k] = value;
          default: i_window[k] = value;
        endcase
    endcase
  endtask

  task automatic load_parameters;
    string  file, line, name, rest;
    integer fd, fields, line_number, index;
    real    value;

    if (!$value$plusargs({PARAMS, "=%s"}, file))
      $fatal(1, "elmis_model: no +%s=FILE given", PARAMS);
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "elmis_model: cannot read %s", file);

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      name = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "elmis_model: %s line %0d is not 'name value': %s", file, line_number, line);
      index = -1;
      for (int n = 0; n < PARAMETER_COUNT; n++)
        if (name == parameter_name(n))
          index = n;
      if (index < 0)
        $fatal(1, "elmis_model: %s line %0d: unknown parameter %s", file, line_number, name);
      if (given[index])
        $fatal(1, "elmis_model: %s gives %s twice", file, name);
      set_parameter(index, value);
      given[index] = 1;
    end
    $fclose(fd);

    for (int n = 0; n < PARAMETER_COUNT; n++)
      if (!given[n])
        $fatal(1, "elmis_model: %s gives no %s", file, parameter_name(n));
    if (irst <= 0 || c_int <= 0 || c_o < 0 || i_bleed <= 0 || i_all <= 0)
      $fatal(1, "elmis_model: %s holds a current or capacitance at or below zero", file);
    for (int k = 0; k < 12; k++)
      if (i_element[k] <= 0 || i_window[k] <= 0)
        $fatal(1, "elmis_model: %s holds element %0d at or below zero", file, k);
  endtask

  // comparator noise, an estimate from .noise of elmis_comp

  integer noise_seed = 1;
  bit     noise_on = 1;

  function automatic real gaussian();
    gaussian = $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // element currents and the drain node X

  real table_current [14];
  real table_x [14];

  task automatic sort_drain_table;
    real current, x;
    integer n;
    table_current[0] = i_bleed;
    table_x[0] = x_bleed;
    for (int k = 0; k < 12; k++) begin
      table_current[k + 1] = i_bleed + i_element[k];
      table_x[k + 1] = x_element[k];
    end
    table_current[13] = i_all;
    table_x[13] = x_all;
    for (int m = 1; m < 14; m++) begin
      current = table_current[m];
      x = table_x[m];
      n = m - 1;
      while (n >= 0 && table_current[n] > current) begin
        table_current[n + 1] = table_current[n];
        table_x[n + 1] = table_x[n];
        n--;
      end
      table_current[n + 1] = current;
      table_x[n + 1] = x;
    end
  endtask

  // X against the total current, linear in log current between the measured sets
  function automatic real drain_voltage(input real current);
    real share;
    if (current <= table_current[0])
      return table_x[0];
    for (int n = 1; n < 14; n++)
      if (current <= table_current[n]) begin
        share = $ln(current / table_current[n - 1]) / $ln(table_current[n] / table_current[n - 1]);
        return table_x[n - 1] + share * (table_x[n] - table_x[n - 1]);
      end
    return table_x[13];
  endfunction

  // I_k(X) = I_k0 (1 + g_k (X - X_k)), summed with the bleed at the X of the whole set
  function automatic real level_current(input logic [11:0] set);
    real nominal, x;
    if (!loaded)
      return 0.0;
    nominal = i_bleed;
    for (int k = 0; k < 12; k++)
      if (set[k]) nominal += i_element[k];
    x = drain_voltage(nominal);
    level_current = i_bleed * (1.0 + g_bleed * (x - x_bleed));
    for (int k = 0; k < 12; k++)
      if (set[k]) level_current += i_element[k] * (1.0 + g_element[k] * (x - x_element[k]));
  endfunction

  // Current that drains int and o during a measurement window. It carries the measurement's gain
  // from the block simulations, so it differs from the dc current that a level delivers.
  function automatic real window_current(input logic [11:0] set);
    window_current = i_bleed;
    for (int k = 0; k < 12; k++)
      if (set[k]) window_current += i_window[k];
  endfunction

  // node o while it is armed on vrr, loaded by the highest selected element
  function automatic real armed_voltage(input logic [11:0] set);
    armed_voltage = o_arm_bleed;
    for (int k = 0; k < 12; k++)
      if (set[k]) armed_voltage = o_arm[k];
  endfunction

  always @(sel, s_elec, loaded)
    i_out = s_elec ? level_current(sel) : 0.0;

  // switches as the level shifters drive them; the window closes window_err after 8 clocks
  logic s_rst_h, s_int_h, mute_h;

  always @(s_rst) s_rst_h <= #(rst_delay * 1e9) s_rst;
  always @(s_int) s_int_h <= #(switch_delay * 1e9) s_int;
  always @(mute)  mute_h  <= #((switch_delay + window_err) * 1e9) mute;

  // int, and o while it is joined to int, as linear ramps between switch events
  real v_int;
  real t_int;
  real slope;
  real threshold;
  bit  reset_closed = 1;
  bit  joined = 0;

  function automatic real node_slope();
    real current, capacitance;
    if (s_rst_h)
      return 0.0;
    current = irst;
    capacitance = c_int;
    if (joined) begin
      capacitance = c_int + c_o;
      if (!mute_h) current -= window_current(sel);
    end
    return current / capacitance * 1e-9;
  endfunction

  task automatic advance_int;
    v_int += slope * ($realtime - t_int);
    t_int = $realtime;
  endtask

  // comparator: int against vt plus its offset, seen cmp_delay later

  logic cmp_input = 0;
  logic cmp_drive = 0;
  bit   crossing_pending = 0;
  real  crossing_time;

  assign cmp = cmp_drive & cal_on;

  task automatic drive_comparator(input logic above);
    if (above !== cmp_input) begin
      cmp_input = above;
      cmp_drive <= #(cmp_delay * 1e9 + phase_shift) above;
    end
  endtask

  task automatic schedule_crossing;
    drive_comparator(v_int > threshold);
    crossing_pending = 0;
    if (slope > 0.0 && v_int <= threshold) begin
      crossing_time = $realtime + (threshold - v_int) / slope;
      crossing_pending = 1;
    end else if (slope < 0.0 && v_int > threshold) begin
      crossing_time = $realtime + (v_int - threshold) / -slope;
      crossing_pending = 1;
    end
  endtask

  task automatic settle_analog;
    real previous;
    if (!loaded)
      return;
    advance_int();

    if (s_rst_h) begin
      v_int = vr;
    end else if (reset_closed) begin
      // irst's drop across the closed reset and the switch's charge as it opens
      v_int += rst_step;
    end
    reset_closed = s_rst_h;

    if (s_int_h && !joined) begin
      // window start: o brings its charge from vrr, and the steering switches their own
      previous = v_int;
      v_int = s_rst_h ? vr : (c_int * v_int + c_o * armed_voltage(sel)) / (c_int + c_o) + start_step;
      threshold = vt + cmp_offset + (noise_on ? cmp_noise * gaussian() : 0.0);
      if (!s_rst_h && cal_on) begin
        if ((v_int - previous) ** 2 > window_step ** 2)
          window_step = v_int - previous;
        if (vt + cmp_offset - v_int < window_margin)
          window_margin = vt + cmp_offset - v_int;
      end
    end
    joined = s_int_h;

    slope = node_slope();
    schedule_crossing();
  endtask

  always begin : crossing_timer
    wait (crossing_pending);
    if (crossing_time > $realtime)
      #(crossing_time - $realtime);
    crossing_pending = 0;
    advance_int();
    v_int = threshold;
    drive_comparator(slope > 0.0);
  end

  always @(s_rst_h, s_int_h, mute_h, sel, cal_on) begin
    settle_analog();
    disable crossing_timer;
  end

  initial begin
    integer noise_flag;
    load_parameters();
    if ($value$plusargs("seed=%d", noise_seed) == 0)
      noise_seed = 1;
    if ($value$plusargs("noise=%d", noise_flag))
      noise_on = (noise_flag != 0);
    sort_drain_table();
    window_step = 0.0;
    window_margin = 1.0;
    v_int = vr;
    t_int = $realtime;
    threshold = vt + cmp_offset;
    loaded = 1;
    settle_analog();
    disable crossing_timer;
  end

endmodule
