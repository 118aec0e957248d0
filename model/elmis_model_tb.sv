`timescale 1ns/1fs

module elmis_model_tb;

  logic       clk = 0;
  logic       rst_n;
  logic       cal = 0;
  logic       nominal_cal;
  logic       wr = 0;
  logic       stim = 0;
  logic [7:0] code = 0;
  logic [3:0] rsel = 0;

  wire        busy, err, nominal_busy, nominal_err;
  wire [13:0] rdata, nominal_rdata;

  always #50 clk = ~clk;

  // the design, and a copy whose elements carry their design currents, so that its
  // stored weights are the nominal counts
  elmis_model dut (
    .clk(clk), .rst_n(rst_n), .cal(cal), .wr(wr), .stim(stim), .code(code), .rsel(rsel),
    .busy(busy), .err(err), .rdata(rdata)
  );

  elmis_model #(.PARAMS("nominal")) nominal (
    .clk(clk), .rst_n(rst_n), .cal(nominal_cal), .wr(wr), .stim(stim), .code(code), .rsel(rsel),
    .busy(nominal_busy), .err(nominal_err), .rdata(nominal_rdata)
  );

  // analog count of each measurement of the first calibration, in half clocks from the window
  // start to the rise of cmp, as tb/measure/analog_counts.sp takes it on the transistors
  real    window_opened;
  real    analog_count [22];
  integer measurements = 0;

  always @(posedge dut.s_int)
    if (dut.cal_on) window_opened = $realtime;

  always @(posedge dut.cmp)
    if (measurements < 22) begin
      analog_count[measurements] = ($realtime - window_opened) / 50.0;
      measurements++;
    end

  // Stored weights from another calibration, in eighths of a count, written over the model's
  // own after its calibration. The search then runs on them.
  task automatic load_weights(input string file);
    integer fd, line_number, fields;
    string  line, name, rest;
    integer value;
    bit     given [14];

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "elmis_model_tb: cannot read %s", file);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      name = "";
      fields = $sscanf(line, "%s %d %s", name, value, rest);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "elmis_model_tb: %s line %0d is not 'name value': %s", file, line_number, line);
      if (name == "pedestal_sum") begin
        dut.ctrl.pedestal_sum = value;
        given[12] = 1;
      end
      else if (name == "bleed_weight") begin
        dut.ctrl.bleed_weight = value;
        given[13] = 1;
      end
      else begin
        int k = -1;
        for (int n = 0; n < 12; n++)
          if (name == $sformatf("weight_%0d", n))
            k = n;
        if (k < 0)
          $fatal(1, "elmis_model_tb: %s line %0d: unknown weight %s", file, line_number, name);
        dut.ctrl.weight[k] = value;
        given[k] = 1;
      end
    end
    $fclose(fd);
    for (int n = 0; n < 14; n++)
      if (!given[n])
        $fatal(1, "elmis_model_tb: %s gives only some of the 12 weights, the pedestal sum and the bleed", file);
  endtask

  real busy_rose_at = -1.0;
  real busy_fell_at = -1.0;

  always @(posedge busy) busy_rose_at = $realtime;
  always @(negedge busy) busy_fell_at = $realtime;

  task automatic wait_idle(input real limit_us, input string what);
    real start;
    start = $realtime;
    while (busy !== 1'b0 || nominal_busy !== 1'b0) begin
      #100;
      if ($realtime - start > limit_us * 1e3)
        $fatal(1, "elmis_model_tb: %s not done within %0.0f us", what, limit_us);
    end
  endtask

  task automatic calibrate(output real time_us);
    real start;
    start = $realtime;
    busy_rose_at = -1.0;
    cal = 1;
    #500;
    cal = 0;
    wait_idle(3000, "calibration");
    if (busy_rose_at < start)
      $fatal(1, "elmis_model_tb: busy never rose for the calibration");
    time_us = (busy_fell_at - start) * 1e-3;
  endtask

  // level current of one code after its search, with stim raised
  task automatic measure_level(input logic [7:0] value, output real current, output real uncalibrated);
    code = value;
    #100;
    wr = 1;
    #250;
    wr = 0;
    #200;
    wait_idle(100, "search");
    stim = 1;
    #500;
    current = dut.i_out;
    uncalibrated = (value == 0) ? 0.0 : dut.level_current(nominal.sel);
    stim = 0;
    #500;
  endtask

  integer codes [$];
  string  set_name, weights_file;
  integer phase_steps;

  logic every_level = 0;

  // the nominal copy calibrates only when every level is taken
  assign nominal_cal = cal & every_level;

  initial begin
    real    lsb, time_us, current, uncalibrated, error, worst, worst_uncalibrated;
    integer good;

    if (!$value$plusargs("codes=%s", set_name))
      set_name = "all";
    if (set_name == "all") begin
      every_level = 1;
      for (int c = 0; c < 256; c++) codes.push_back(c);
    end
    else if (set_name == "agree")
      codes = '{1, 12, 13, 22, 23, 39, 40, 69, 70, 120, 121, 128, 190, 191, 254, 255};
    else if (set_name == "phase")
      codes = '{120, 254, 255};
    else if (set_name != "none")
      $fatal(1, "elmis_model_tb: +codes=%s is not all, agree, phase or none", set_name);
    if (!$value$plusargs("phase_steps=%d", phase_steps))
      phase_steps = 1;
    if (phase_steps < 1)
      $fatal(1, "elmis_model_tb: +phase_steps must be 1 or more");

    rst_n = 0;
    #1000;
    rst_n = 1;
    #1000;
    lsb = 2.0 * dut.irst;

    worst = 0.0;
    worst_uncalibrated = 0.0;
    good = 0;
    for (int step = 0; step < phase_steps; step++) begin
      // one half clock of crossing phase in equal steps
      dut.phase_shift = step * 50.0 / phase_steps;
      calibrate(time_us);
      if (step == 0 && $value$plusargs("weights=%s", weights_file))
        load_weights(weights_file);
      if (step == 0) begin
        $display("cal_time_us = %.3f", time_us);
        $display("err = %0d", err);
        $display("window_step_mv = %.4f", dut.window_step * 1e3);
        $display("vt_margin_mv = %.4f", dut.window_margin * 1e3);
        for (int k = 0; k < 14; k++) begin
          rsel = k;
          #10;
          $display("stored_%0d = %0d", k, (k == 12) ? $signed({1'b0, rdata}) : $signed(rdata));
        end
        rsel = 0;
        for (int n = 0; n < measurements; n++)
          $display("analog_count_%0d = %.4f", n, analog_count[n]);
      end

      foreach (codes[n]) begin
        measure_level(codes[n], current, uncalibrated);
        error = current / lsb - codes[n];
        if (error < 0) error = -error;
        if (error > worst) worst = error;
        if (error <= 0.5) good++;
        if (phase_steps == 1) begin
          $display("level_%0d = %.5f", codes[n], current / lsb);
          $display("set_%0d = %0d", codes[n], dut.sel);
          $display("uncalibrated_%0d = %.5f", codes[n], uncalibrated / lsb);
          error = uncalibrated / lsb - codes[n];
          if (error < 0) error = -error;
          if (error > worst_uncalibrated) worst_uncalibrated = error;
        end
      end
    end

    if (codes.size() > 0) begin
      $display("worst_lsb = %.5f", worst);
      $display("yield_pct = %.4f", 100.0 * good / (codes.size() * phase_steps));
      if (every_level && phase_steps == 1)
        $display("inl_uncal_lsb = %.5f", worst_uncalibrated);
    end
    $finish;
  end

endmodule
