`timescale 1ns/1ps

module logic_tb;

  localparam int ARM_CLOCKS = 40;
  localparam int SETTLE_CLOCKS = 100;
  localparam real CLOCK_NS = 100.0;
  localparam real HALF_NS = 50.0;

  // status word (rsel 15)
  localparam int STATUS_GRANTED = 0;
  localparam int STATUS_REFUSED = 1;
  localparam int STATUS_VALID = 2;
  localparam int STATUS_ERR = 3;
  localparam int STATUS_WRITE_PENDING = 4;
  localparam int STATUS_CAL_PENDING = 5;

  // rst_n starts unknown so that driving it low is an edge
  logic        clk = 1'b0, rst_n;
  logic        cal = 1'b0, wr = 1'b0, stim = 1'b0;
  logic [7:0]  code = '0;
  logic [3:0]  rsel = '0;
  logic        busy, err;
  logic [13:0] rdata;

  elmis_model model (.clk, .rst_n, .cal, .wr, .stim, .code, .rsel, .busy, .err, .rdata);

  wire [11:0] sel    = model.ctrl.sel;
  wire        s_rst  = model.ctrl.s_rst;
  wire        s_int  = model.ctrl.s_int;
  wire        s_dump = model.ctrl.s_dump;
  wire        s_elec = model.ctrl.s_elec;
  wire        mute   = model.ctrl.mute;
  wire        cal_on = model.ctrl.cal_on;
  wire        cmp    = model.cmp;

  always #(CLOCK_NS / 2) clk = ~clk;

  // check bookkeeping
  int passed = 0, failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // exact counts: cmp is forced, and rises in the middle of the half clock before the count
  int   measurement = -1;
  bit   counts_forced = 1'b0;
  int   forced_count [22];
  logic cmp_forced = 1'b0;

  always @(posedge cal_on) measurement = -1;
  always @(negedge s_rst) if (cal_on) measurement++;

  task automatic raise_forced(input int index);
    #((forced_count[index] - 1) * HALF_NS + HALF_NS / 2);
    if (s_int && measurement == index) cmp_forced = 1'b1;
  endtask

  always @(posedge s_int) if (cal_on && counts_forced && measurement >= 0) raise_forced(measurement);
  always @(posedge s_rst) cmp_forced = 1'b0;

  task automatic force_counts(input bit on);
    counts_forced = on;
    if (on) force model.cmp = cmp_forced;
    else    release model.cmp;
  endtask

  // counts above the pedestal of the element table
  int table_counts [12] = '{8, 14, 25, 44, 77, 135, 236, 412, 722, 1263, 2210, 3868};

  task automatic set_counts(input int pedestal, input int pedestal_plus_one, input int bleed, input int element0,
                            input int element11);
    forced_count[0] = pedestal + 20;
    for (int m = 1; m <= 8; m++) forced_count[m] = pedestal + ((m <= pedestal_plus_one) ? 1 : 0);
    forced_count[9] = pedestal + bleed;
    for (int k = 0; k < 12; k++) forced_count[10 + k] = pedestal + table_counts[k];
    forced_count[10] = element0;
    forced_count[21] = element11;
  endtask

  // sequence monitor
  real  window_start, cal_on_rise;
  int   expected_count [22];
  int   measurements_seen = 0;
  int   sequence_errors = 0;

  always @(posedge cal_on) cal_on_rise = $realtime;

  always @(posedge s_int) if (cal_on) begin
    window_start = $realtime;
    expected_count[measurement] = -1;
    measurements_seen++;
    if (sel !== ((measurement < 10) ? 12'd0 : 12'd1 << (measurement - 10))) begin
      sequence_errors++;
      $display("  window %0d with sel %03h", measurement, sel);
    end
  end

  always @(posedge mute) if (cal_on && $realtime - window_start != ((measurement == 9) ? 16 : 8) * CLOCK_NS) begin
    sequence_errors++;
    $display("  window %0d lasted %0.1f ns", measurement, $realtime - window_start);
  end

  always @(posedge cmp) if (s_int && measurement >= 0 && expected_count[measurement] < 0)
    expected_count[measurement] = int'($floor(($realtime - window_start) / HALF_NS)) + 1;

  always @(s_dump or cal_on) #0.1 if (cal_on && s_dump !== 1'b0) begin
    sequence_errors++;
    $display("  s_dump high during calibration at %0.1f ns", $realtime);
  end

  // electrode and clock watch
  int  s_elec_changes = 0, sel_changes = 0, current_changes = 0, gated_edges = 0, open_current = 0;

  always @(s_elec) s_elec_changes++;
  always @(sel) sel_changes++;
  always @(model.i_out) current_changes++;
  always @(posedge model.ctrl.gclk) gated_edges++;
  always @(model.i_out or s_elec) #0.1 if (s_elec === 1'b0 && model.i_out != 0.0) open_current++;

  // stimulus helpers
  task automatic write_code(input logic [7:0] value);
    code = value;
    wr = 1'b1;
    clocks(4);
    wr = 1'b0;
    clocks(2);
  endtask

  task automatic wait_idle(input int limit, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk);
      if (!busy) begin
        ok = 1'b1;
        return;
      end
    end
  endtask

  task automatic apply_code(input logic [7:0] value);
    bit ok;
    write_code(value);
    clocks(2);
    wait_idle(200, ok);
  endtask

  task automatic calibrate(output bit finished);
    for (int m = 0; m < 22; m++) expected_count[m] = -1;
    measurements_seen = 0;
    sequence_errors = 0;
    cal = 1'b1;
    clocks(4);
    cal = 1'b0;
    clocks(4);
    wait_idle(30000, finished);
  endtask

  task automatic read_status(output logic [13:0] word);
    logic [3:0] saved;
    saved = rsel;
    rsel = 4'd15;
    #1 word = rdata;
    rsel = saved;
  endtask

  // one stim pulse: 1 whole, 0 refused, -1 cut, late, or with its set or current changed
  real pulse_current;

  task automatic stim_pulse(input real width_ns, output int verdict, output logic [13:0] word);
    int   elec_before, sel_before, current_before;
    logic start_level;
    stim = 1'b1;
    #2 start_level = s_elec;
    elec_before = s_elec_changes;
    sel_before = sel_changes;
    current_before = current_changes;
    read_status(word);
    pulse_current = model.i_out;
    #(width_ns - 3);
    if (s_elec_changes != elec_before || s_elec !== start_level
        || (start_level && (sel_changes != sel_before || current_changes != current_before)))
      verdict = -1;
    else
      verdict = (start_level === 1'b1) ? 1 : 0;
    stim = 1'b0;
    #2 if (s_elec !== 1'b0) verdict = -1;
  endtask

  `include "reference_search.svh"

  task automatic sweep_codes(input string name);
    int  mismatches = 0, dark = 0, verdict;
    logic [13:0] word;
    for (int c = 0; c < 256; c++) begin
      apply_code(8'(c));
      if (sel !== reference_search(c)) begin
        mismatches++;
        if (mismatches <= 4) $display("  code %0d: sel %03h, reference %03h", c, sel, reference_search(c));
      end
      stim_pulse(300.0, verdict, word);
      if (c > 0 && (verdict != 1 || pulse_current <= 0.0)) dark++;
    end
    $display("  %0d mismatches, %0d codes without a whole pulse", mismatches, dark);
    check({name, ": search matches the wide-integer reference at all 256 codes"}, mismatches == 0);
    check({name, ": every code from 1 to 255 gives a whole pulse"}, dark == 0);
  endtask

  task automatic check_calibration(input string name);
    int expected_sum = 0;
    bit weights_ok = 1'b1;
    logic [13:0] word;
    read_back();
    for (int m = 1; m <= 8; m++) expected_sum += expected_count[m];
    check({name, ": 22 measurements, one-hot elements, windows of 8 and 16 clocks"},
          measurements_seen == 22 && sequence_errors == 0);
    $display("  pedestal counts %0d (discarded), %0d .. %0d, bleed %0d, sum %0d",
             expected_count[0], expected_count[1], expected_count[8], expected_count[9], pedestal_sum);
    check({name, ": pedestal sum excludes the first pedestal"}, pedestal_sum == expected_sum);
    check({name, ": bleed weight is the 16-clock pedestal less the average"}, bleed_fx == 8 * expected_count[9] - pedestal_sum);
    for (int k = 0; k < 12; k++)
      if (weight_fx[k] != 8 * expected_count[10 + k] - pedestal_sum) begin
        weights_ok = 1'b0;
        $display("  weight %0d read %0d/8, expected %0d/8", k, weight_fx[k], 8 * expected_count[10 + k] - pedestal_sum);
      end
    check({name, ": weights are counts less the pedestal average"}, weights_ok);
    check({name, ": raw count is the last measurement"}, raw_count == expected_count[21]);
    read_status(word);
    check({name, ": status word shows valid weights and nothing pending"},
          word[STATUS_VALID] === 1'b1 && word[STATUS_ERR] === 1'b0 && word[6:4] === 3'b000);
  endtask

  task automatic read_all_ones(output bit all_ones);
    all_ones = 1'b1;
    for (int r = 0; r < 14; r++) begin
      rsel = 4'(r);
      #1 if (rdata !== 14'h3fff) all_ones = 1'b0;
    end
    rsel = 4'd0;
  endtask

  int  saved_weight_fx [12];
  bit  finished, all_ones, same, ok;
  int  verdict, whole, refused, cut, late_set, wrong_status, busy_wrong, no_calibration, edges_before;
  real edge_time, stim_fall;
  logic [13:0] word;
  logic [7:0]  value;
  bit          busy_before_edge;

  initial begin
    rst_n = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    clocks(5);
    read_all_ones(all_ones);
    read_status(word);
    check("reset: weights read all ones, status word zero, idle", all_ones && word === 14'd0 && busy === 1'b0 && sel === 12'd0);
    edges_before = gated_edges;
    clocks(1000);
    check("reset: no gated clock edge over 1000 idle clocks", gated_edges == edges_before);

    // calibration on the model's element currents
    apply_code(8'd100);
    calibrate(finished);
    check("calibration: completes without err", finished && err === 1'b0 && cal_on === 1'b0);
    check_calibration("calibration");
    for (int k = 0; k < 12; k++) saved_weight_fx[k] = weight_fx[k];
    $display("  weights in counts: %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f, bleed %0.3f",
             weight_fx[0] / 8.0, weight_fx[1] / 8.0, weight_fx[2] / 8.0, weight_fx[3] / 8.0, weight_fx[4] / 8.0,
             weight_fx[5] / 8.0, weight_fx[6] / 8.0, weight_fx[7] / 8.0, weight_fx[8] / 8.0, weight_fx[9] / 8.0,
             weight_fx[10] / 8.0, weight_fx[11] / 8.0, bleed_fx / 8.0);
    check("calibration: held code searched after calibration", sel === reference_search(100));
    sweep_codes("calibration");
    check("calibration: no current into out while s_elec is open", open_current == 0);

    clocks(5);
    edges_before = gated_edges;
    clocks(1000);
    check("idle: no gated clock edge over 1000 clocks after a search", gated_edges == edges_before && busy === 1'b0);

    // busy from the wr edge itself, with the clock still gated
    @(posedge clk);
    #20 edges_before = gated_edges;
    code = 8'd60;
    wr = 1'b1;
    #1 check("busy: high within 1 ns of the wr edge, before any gated clock edge",
             busy === 1'b1 && gated_edges == edges_before);
    #99 wr = 1'b0;
    wait_idle(200, finished);
    check("busy: falls once the new set has settled", finished && sel === reference_search(60));

    // one-clock wr strobe with the bus moving right after it
    @(posedge clk);
    #30 code = 8'd200;
    #10 wr = 1'b1;
    #5 code = 8'd33;
    #95 wr = 1'b0;
    clocks(2);
    wait_idle(200, finished);
    check("one-clock wr: code taken at the wr edge, bus moved 5 ns after it", finished && sel === reference_search(200));

    // wr during stim
    apply_code(8'd50);
    stim = 1'b1;
    clocks(5);
    write_code(8'd210);
    clocks(50);
    read_status(word);
    check("wr during stim: held while stim is high, with busy high",
          busy === 1'b1 && word[STATUS_WRITE_PENDING] === 1'b1 && sel === reference_search(50) && s_elec === 1'b1);
    stim = 1'b0;
    wait_idle(300, finished);
    check("wr during stim: new set after stim falls", finished && sel === reference_search(210));

    // stim swept after wr in 50 ns steps
    whole = 0;
    refused = 0;
    cut = 0;
    late_set = 0;
    wrong_status = 0;
    busy_wrong = 0;
    for (int step = 1; step <= 140; step++) begin
      value = (step % 2) ? 8'd200 : 8'd50;
      @(posedge clk);
      #30 code = value;
      wr = 1'b1;
      fork
        #(CLOCK_NS) wr = 1'b0;
        begin
          #(step * 50.0);
          busy_before_edge = busy;
          stim_pulse(1000.0, verdict, word);
        end
      join
      if (verdict < 0) cut++;
      else if (verdict == 1) begin
        whole++;
        if (sel !== reference_search(value)) late_set++;
      end else refused++;
      if (verdict >= 0 && (word[STATUS_GRANTED] !== (verdict == 1) || word[STATUS_REFUSED] !== (verdict == 0)))
        wrong_status++;
      if (verdict >= 0 && busy_before_edge !== (verdict == 0)) busy_wrong++;
      wait_idle(300, finished);
      if (!finished || sel !== reference_search(value)) late_set++;
    end
    $display("  stim after wr: %0d whole, %0d refused, %0d cut", whole, refused, cut);
    check("stim swept after wr: no pulse cut, both outcomes seen", cut == 0 && whole > 0 && refused > 0);
    check("stim swept after wr: refused exactly while busy, status word agrees", busy_wrong == 0 && wrong_status == 0);
    check("stim swept after wr: a whole pulse carries the new set, and every write is searched", late_set == 0);

    // wr 150 ns before stim
    apply_code(8'd40);
    @(posedge clk);
    #30 code = 8'd180;
    wr = 1'b1;
    #100 wr = 1'b0;
    #50 busy_before_edge = busy;
    stim_pulse(2000.0, verdict, word);
    check("wr 150 ns before stim: busy high at the stim edge, pulse refused, status word says so",
          busy_before_edge === 1'b1 && verdict == 0 && word[STATUS_GRANTED] === 1'b0 && word[STATUS_REFUSED] === 1'b1
          && word[STATUS_WRITE_PENDING] === 1'b1);
    wait_idle(300, finished);
    stim_pulse(500.0, verdict, word);
    check("wr 150 ns before stim: searched after the pulse, and the next stim is granted",
          finished && sel === reference_search(180) && verdict == 1 && word[STATUS_GRANTED] === 1'b1);

    // cal during a search, and during the settling after it
    for (int variant = 0; variant < 2; variant++) begin
      @(posedge clk);
      #30 code = variant ? 8'd150 : 8'd70;
      wr = 1'b1;
      #100 wr = 1'b0;
      #((variant ? 3000.0 : 600.0) - 100.0) cal = 1'b1;
      #100 cal = 1'b0;
      ok = 1'b1;
      for (int i = 0; i < 20000 && cal_on !== 1'b1; i++) begin
        @(posedge clk);
        if (busy !== 1'b1) ok = 1'b0;
      end
      ok = ok && cal_on === 1'b1;
      wait_idle(30000, finished);
      read_back();
      check(variant ? "cal during the settling: a calibration follows and completes, busy high throughout"
                    : "cal during a search: a calibration follows and completes, busy high throughout",
            ok && finished && err === 1'b0 && sel === reference_search(variant ? 150 : 70));
    end

    // cal 50 ns before stim
    @(posedge clk);
    #30 cal = 1'b1;
    #50 busy_before_edge = busy;
    fork
      #50 cal = 1'b0;
      stim_pulse(2000.0, verdict, word);
    join
    stim_fall = $realtime;
    check("cal 50 ns before stim: busy high at the stim edge, pulse refused, status word says so",
          busy_before_edge === 1'b1 && verdict == 0 && word[STATUS_GRANTED] === 1'b0 && word[STATUS_REFUSED] === 1'b1
          && word[STATUS_CAL_PENDING] === 1'b1);
    wait_idle(30000, finished);
    check("cal 50 ns before stim: the calibration runs after the pulse", finished && err === 1'b0 && cal_on_rise > stim_fall);

    // stim swept after cal in 50 ns steps
    cut = 0;
    refused = 0;
    no_calibration = 0;
    for (int step = 1; step <= 8; step++) begin
      @(posedge clk);
      #30 cal = 1'b1;
      edge_time = $realtime;
      fork
        #(CLOCK_NS) cal = 1'b0;
        begin
          #((step <= 6) ? step * 50.0 : (step - 6) * 2000.0);
          stim_pulse(1000.0, verdict, word);
        end
      join
      if (verdict < 0) cut++;
      if (verdict == 0 && word[STATUS_REFUSED] === 1'b1) refused++;
      wait_idle(30000, finished);
      if (!finished || err !== 1'b0 || !(cal_on_rise > edge_time)) no_calibration++;
    end
    check("stim swept after cal: every pulse refused, none cut, each cal followed by a calibration",
          cut == 0 && refused == 8 && no_calibration == 0);

    // stim during the window of element 11
    apply_code(8'd100);
    fork
      calibrate(finished);
      begin
        do @(posedge s_int); while (sel !== 12'h800);
        #200 stim = 1'b1;
      end
    join
    read_back();
    same = 1'b1;
    for (int k = 0; k < 12; k++) if (weight_fx[k] != saved_weight_fx[k]) same = 1'b0;
    check("stim during element 11 window: refused, calibration completes with the same weights",
          finished && err === 1'b0 && s_elec === 1'b0 && same);
    stim = 1'b0;
    clocks(3);

    // crossing of element 11 at exactly 8190 half counts, then 8191
    force_counts(1'b1);
    set_counts(100, 3, 16, 108, 8190);
    calibrate(finished);
    read_back();
    check("8190 half counts: accepted, weight 11 is the count less the pedestal average",
          finished && err === 1'b0 && raw_count == 8190 && pedestal_sum == 803 && weight_fx[11] == 8 * 8190 - 803);
    set_counts(100, 3, 16, 108, 8191);
    calibrate(finished);
    read_back();
    read_all_ones(all_ones);
    check("8191 half counts: err set, raw count 8191, weights all ones",
          finished && err === 1'b1 && raw_count == 8191 && all_ones && sel === 12'd0);

    // dead element 0 with pedestal fraction 7/8
    set_counts(100, 7, 16, 100, 100 + table_counts[11]);
    calibrate(finished);
    read_back();
    check("dead element 0: completes, weight 0 reads -7/8", finished && err === 1'b0 && weight_fx[0] == -7);
    sweep_codes("dead element 0, fraction 7/8");
    force_counts(1'b0);

    // forced timeout, and cmp high when counting starts
    force model.cmp = 1'b0;
    calibrate(finished);
    release model.cmp;
    read_back();
    read_all_ones(all_ones);
    stim_pulse(300.0, verdict, word);
    check("timeout: err, raw count 8191, weights all ones, no current at the electrode",
          finished && err === 1'b1 && raw_count == 8191 && all_ones && verdict == 0 && word[STATUS_ERR] === 1'b1);
    force model.cmp = 1'b1;
    calibrate(finished);
    release model.cmp;
    read_all_ones(all_ones);
    check("cmp high at counting start: err after one measurement", finished && err === 1'b1 && measurements_seen == 1 && all_ones);

    // recalibration on the model restores the first weights
    calibrate(finished);
    read_back();
    same = 1'b1;
    for (int k = 0; k < 12; k++) if (weight_fx[k] != saved_weight_fx[k]) same = 1'b0;
    check("recalibration: err cleared, the first weights again", finished && err === 1'b0 && same);

    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $finish;
  end

  initial begin
    #200ms;
    $display("FAIL bench time-out");
    $display("checks = %0d", passed + failed + 1);
    $display("failures = %0d", failed + 1);
    $finish;
  end

endmodule
