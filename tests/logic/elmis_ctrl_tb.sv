`timescale 1ns/1ps

module elmis_ctrl_tb;

  localparam int ARM_CLOCKS = 40;
  localparam int SETTLE_CLOCKS = 100;
  localparam real CLOCK_NS = 100.0;
  localparam real HALF_NS = 50.0;

  // analog side
  localparam real C_INT = 3.1e-12;
  localparam real V_RESET = 1.9;
  localparam real I_RESTORE = 11.7e-9;
  localparam real STEP_NS = 1.0;
  localparam real COMPARATOR_DELAY_NS = 12.25;
  localparam real THRESHOLD_OFFSET = 0.030;

  // rst_n starts unknown so that driving it low is an edge
  logic        clk = 1'b0, rst_n;
  logic        cal = 1'b0, wr = 1'b0, stim = 1'b0;
  logic [7:0]  code = '0;
  logic [3:0]  rsel = '0;
  wire         cmp;
  logic        busy, err, s_rst, s_dump, s_int, s_elec, mute, cal_on;
  logic [13:0] rdata;
  logic [11:0] sel;

  elmis_ctrl #(.ARM_CLOCKS(ARM_CLOCKS), .SETTLE_CLOCKS(SETTLE_CLOCKS)) dut (.*);

  wire gclk = dut.gclk;
  real i_out;

  always #(CLOCK_NS / 2) clk = ~clk;

  `include "shared_cases.svh"

  // behavioural analog side
  real nominal_na [12] = '{6.0, 10.5, 18.4, 32.2, 56.3, 98.5, 172.0, 302.0, 528.0, 924.0, 1617.0, 2830.0};
  real mismatch [12] = '{1.08, 0.95, 1.04, 0.97, 1.06, 0.93, 1.02, 0.98, 1.05, 0.96, 1.03, 0.99};
  real element_current [12];
  real bleed_current = 12.0e-9;
  real extra_delay_ns [22];
  real pedestal_shift = 0.0;
  real v_int = V_RESET;
  real sink_current;

  function automatic real selected_current(input logic [11:0] set);
    selected_current = 0.0;
    for (int k = 0; k < 12; k++)
      if (set[k]) selected_current += element_current[k];
  endfunction

  always begin
    if (s_rst !== 1'b0) begin
      v_int = V_RESET;
      @(s_rst);
    end else begin
      #(STEP_NS);
      sink_current = (s_int && !s_dump && !s_elec && !mute) ? bleed_current + selected_current(sel) : 0.0;
      v_int = v_int + (I_RESTORE - sink_current) * STEP_NS * 1.0e-9 / C_INT;
    end
  end

  always @(s_elec or sel) i_out = (s_elec === 1'b1) ? bleed_current + selected_current(sel) : 0.0;

  wire cmp_raw = cal_on && (v_int > V_RESET + THRESHOLD_OFFSET);
  logic cmp_natural = 1'b0;

  always @(cmp_raw)
    if (cmp_raw)
      cmp_natural <= #(COMPARATOR_DELAY_NS + ((measurement >= 0 && measurement < 22) ? extra_delay_ns[measurement] : 0.0)) 1'b1;
    else
      cmp_natural <= #(COMPARATOR_DELAY_NS) 1'b0;

  assign cmp = cmp_override ? cmp_forced : cmp_natural;

  real worst_level;

  task automatic sweep_codes(input string name);
    int mismatches = 0;
    real level;
    worst_level = 0.0;
    for (int c = 0; c < 256; c++) begin
      search_code(c, mismatches);
      if (c > 0) begin
        level = (bleed_current + selected_current(sel)) / (2.0 * I_RESTORE) - c;
        if (level < 0) level = -level;
        if (level > worst_level) worst_level = level;
      end
    end
    $display("  %0d mismatches, worst level error %0.3f LSB", mismatches, worst_level);
    check({name, ": search matches the reference at all 256 codes"}, mismatches == 0);
  endtask

  function automatic bit weights_near_model();
    real expected;
    weights_near_model = 1'b1;
    for (int k = 0; k < 12; k++) begin
      expected = 16.0 * element_current[k] / I_RESTORE - pedestal_shift;
      if (weight_fx[k] / 8.0 < expected - 1.0 || weight_fx[k] / 8.0 > expected + 1.0) begin
        weights_near_model = 1'b0;
        $display("  weight %0d is %0.3f, model %0.3f", k, weight_fx[k] / 8.0, expected);
      end
    end
  endfunction

  // reset checks
  int reset_unknown = 0;

  task automatic count_unknown(input string when);
    logic [33:0] outputs;
    outputs = {busy, err, cal_on, s_rst, s_dump, s_int, s_elec, mute, sel, rdata};
    for (int i = 0; i < 34; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) reset_unknown++;
    for (int r = 0; r < 16; r++) begin
      rsel = 4'(r);
      #1;
      for (int i = 0; i < 14; i++)
        if (rdata[i] !== 1'b0 && rdata[i] !== 1'b1) reset_unknown++;
    end
    rsel = 4'd0;
    #1 $display("  %s: %0d unknown output bits so far", when, reset_unknown);
  endtask

  task automatic set_model(input bit mismatched, input real bleed, input int pedestal_plus_one, input real discard_delay_ns);
    for (int k = 0; k < 12; k++)
      element_current[k] = nominal_na[k] * 1.0e-9 * (mismatched ? mismatch[k] : 1.0);
    bleed_current = bleed;
    for (int m = 0; m < 22; m++) extra_delay_ns[m] = 0.0;
    extra_delay_ns[0] = discard_delay_ns;
    // one extra half clock on the first pedestals sets the fraction of their average
    for (int m = 1; m <= pedestal_plus_one; m++) extra_delay_ns[m] = HALF_NS;
    pedestal_shift = pedestal_plus_one / 8.0;
  endtask

  bit   finished, all_ones;
  logic [13:0] word;
  logic [11:0] sel_before;

  initial begin
    rst_n = 1'b0;
    set_model(1'b1, 12.0e-9, 7, 4000.0);
    for (int m = 0; m < 22; m++) forced_count[m] = -1;

    // reset
    clocks(3);
    count_unknown("reset asserted");
    check("reset: switch outputs at rest", idle_outputs() && err === 1'b0);
    rst_n = 1'b1;
    clocks(5);
    count_unknown("after reset");
    check("reset: idle outputs after release", idle_outputs() && err === 1'b0);
    read_all_ones(all_ones);
    check("reset: rsel 0 to 13 read all ones", all_ones);
    rsel = 4'd14;
    #1 check("reset: rsel 14 reads zero", rdata === 14'd0);
    rsel = 4'd15;
    #1 check("reset: rsel 15 reads zero", rdata === 14'd0);
    check("reset: no unknown output bit", reset_unknown == 0);
    check_gated_clock_still("reset: no gated clock edge over 1000 idle clocks");

    // writes and stim before any calibration
    write_code(8'd100);
    clocks(60);
    check("uncalibrated: write keeps sel zero and busy low", sel === 12'd0 && busy === 1'b0);
    stim = 1'b1;
    clocks(3);
    check("uncalibrated: stim does not reach the electrode", s_elec === 1'b0 && s_dump === 1'b1);
    stim = 1'b0;
    clocks(3);

    // cal while stim is high
    stim = 1'b1;
    clocks(3);
    cal = 1'b1;
    clocks(4);
    cal = 1'b0;
    clocks(20);
    check("cal during stim: ignored", busy === 1'b0 && cal_on === 1'b0);
    stim = 1'b0;
    clocks(20);
    check("cal during stim: not started after stim falls", busy === 1'b0 && cal_on === 1'b0);

    // calibration with mismatched elements, pedestal fraction 7/8
    calibrate(finished);
    check("calibration A: completes without err", finished && err === 1'b0 && cal_on === 1'b0);
    check_calibration("calibration A");
    check("calibration A: pedestal fraction", (pedestal_sum & 7) == 7);
    check("calibration A: first pedestal differs, so the discard is seen", expected_count[0] != expected_count[1]);
    check("calibration A: weights within one count of 16 I/Irst", weights_near_model());
    $display("  bleed weight %0.3f counts, model %0.3f", bleed_fx / 8.0, 16.0 * bleed_current / I_RESTORE);
    check("calibration A: pedestal difference gives the bleed alone (counts from the window start)",
          bleed_fx / 8.0 > 16.0 * bleed_current / I_RESTORE - 1.0 && bleed_fx / 8.0 < 16.0 * bleed_current / I_RESTORE + 1.0);
    check("calibration A: held code searched after calibration", sel === reference_search(100));
    for (int k = 0; k < 12; k++) saved_weight_fx[k] = weight_fx[k];
    saved_pedestal_sum = pedestal_sum;

    sweep_codes("calibration A");
    check("calibration A: model levels 1 to 255 within 0.5 LSB", worst_level <= 0.5);

    // idle with clk running
    clocks(5);
    check_gated_clock_still("idle: no gated clock edge over 1000 clocks after a search");

    // steering
    apply_code(8'd128);
    stim = 1'b1;
    #5 check("stim: reaches the electrode without a clock edge", s_elec === 1'b1 && s_dump === 1'b0);
    read_status(word);
    check("stim: status word shows the pulse granted", word[STATUS_GRANTED] === 1'b1 && word[STATUS_REFUSED] === 1'b0);
    stim = 1'b0;
    #5 check("stim: released", s_elec === 1'b0 && s_dump === 1'b1);
    read_status(word);
    check("stim: status word keeps the grant after stim falls", word[STATUS_GRANTED] === 1'b1 && word[STATUS_REFUSED] === 1'b0);
    apply_code(8'd0);
    stim = 1'b1;
    #5 check("stim: code 0 keeps the electrode off", s_elec === 1'b0 && s_dump === 1'b1 && sel === 12'd0);
    stim = 1'b0;
    clocks(2);

    // stim during a search
    write_code(8'd77);
    check("stim during search: search under way", busy === 1'b1);
    forbid_electrode();
    stim = 1'b1;
    wait_idle(200, finished);
    clocks(30);
    electrode_forbidden = 1'b0;
    check("stim during search: ignored after the search ends", finished && electrode_violations == 0 && s_elec === 1'b0);
    stim = 1'b0;
    clocks(3);
    stim = 1'b1;
    #5 check("stim during search: a new stim reaches the electrode", s_elec === 1'b1 && sel === reference_search(77));
    stim = 1'b0;
    clocks(3);

    // stim raised in the last clock of the settling after a search
    fork
      write_code(8'd90);
      begin
        @(sel);
        repeat (ARM_CLOCKS - 1) @(posedge clk);
        #20 stim = 1'b1;
        sel_before = {11'd0, busy};
        forbid_electrode();
      end
    join
    clocks(2);
    check("stim in the last settling clock: raised while busy, busy falls next clock", sel_before[0] === 1'b1 && busy === 1'b0);
    clocks(20);
    electrode_forbidden = 1'b0;
    check("stim in the last settling clock: ignored until raised again", electrode_violations == 0 && s_elec === 1'b0);
    stim = 1'b0;
    clocks(3);
    stim = 1'b1;
    #5 check("stim in the last settling clock: a new stim reaches the electrode", s_elec === 1'b1);
    stim = 1'b0;
    clocks(3);

    host_races();
    calibration_cases();

    // stim raised after cal but before the calibration starts
    cal = 1'b1;
    @(posedge clk);
    #20 stim = 1'b1;
    forbid_electrode();
    clocks(4);
    cal = 1'b0;
    clocks(20);
    check("stim just after cal: refused, calibration waits for stim to fall",
          electrode_violations == 0 && busy === 1'b1 && cal_on === 1'b0);
    stim = 1'b0;
    clocks(8);
    check("stim just after cal: calibration starts after stim falls", cal_on === 1'b1);
    wait_idle(CALIBRATION_CLOCKS, finished);
    electrode_forbidden = 1'b0;
    check("stim just after cal: calibration completes", finished && err === 1'b0);
    stim = 1'b1;
    #5 check("stim just after cal: a new stim reaches the electrode", s_elec === 1'b1);
    stim = 1'b0;
    clocks(3);

    // nominal elements, pedestal fraction 1/8, no discard offset
    set_model(1'b0, 12.0e-9, 1, 0.0);
    calibrate(finished);
    check("calibration B: completes without err", finished && err === 1'b0);
    check_calibration("calibration B");
    check("calibration B: pedestal fraction", (pedestal_sum & 7) == 1);
    check("calibration B: weights within one count of 16 I/Irst", weights_near_model());
    sweep_codes("calibration B");
    check("calibration B: model levels 1 to 255 within 0.5 LSB", worst_level <= 0.5);

    // large bleed, element 3 dead so that its weight is zero
    set_model(1'b1, 60.0e-9, 0, 0.0);
    element_current[3] = 0.0;
    calibrate(finished);
    check("large bleed: completes without err", finished && err === 1'b0);
    check_calibration("large bleed");
    check("large bleed: pedestal fraction", (pedestal_sum & 7) == 0);
    $display("  bleed weight %0.3f counts, half of element 0 %0.3f, dead element %0.3f",
             bleed_fx / 8.0, weight_fx[0] / 16.0, weight_fx[3] / 8.0);
    apply_code(8'd1);
    check("large bleed: code 1 target clamps at zero, only the zero weight selected",
          weight_fx[3] == 0 && sel === 12'h008 && reference_search(1) == 12'h008);
    apply_code(8'd0);
    stim = 1'b1;
    #5 check("large bleed: code 0 selects nothing and s_elec stays 0", sel === 12'd0 && s_elec === 1'b0);
    stim = 1'b0;
    clocks(3);
    apply_code(8'd255);
    check("large bleed: full scale selects elements", sel !== 12'd0 && sel === reference_search(255));
    sweep_codes("large bleed");

    $display("failures = %0d", failed);
    $display("reset_unknown = %0d", reset_unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #100ms;
    $display("FAIL testbench time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
