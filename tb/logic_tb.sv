`timescale 1ns/1ps

module logic_tb;

  localparam int ARM_CLOCKS = 40;
  localparam int SETTLE_CLOCKS = 100;
  localparam real CLOCK_NS = 100.0;
  localparam real HALF_NS = 50.0;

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

  wire        gclk   = model.ctrl.gclk;
  real        i_out;

  assign i_out = model.i_out;

  always #(CLOCK_NS / 2) clk = ~clk;

  `include "shared_cases.svh"

  always @(cmp_override)
    if (cmp_override) force model.cmp = cmp_forced;
    else              release model.cmp;

  // no current while the electrode switch is open
  int open_current = 0;

  always @(i_out or s_elec) #0.1 if (s_elec === 1'b0 && i_out != 0.0) open_current++;

  task automatic sweep_codes(input string name);
    int  mismatches = 0, dark = 0, verdict;
    logic [13:0] word;
    for (int c = 0; c < 256; c++) begin
      search_code(c, mismatches);
      stim_pulse(300.0, verdict, word);
      if (c > 0 && (verdict != 1 || pulse_current <= 0.0)) dark++;
    end
    $display("  %0d mismatches, %0d codes without a whole pulse", mismatches, dark);
    check({name, ": search matches the wide-integer reference at all 256 codes"}, mismatches == 0);
    check({name, ": every code from 1 to 255 gives a whole pulse"}, dark == 0);
  endtask

  bit finished, all_ones;
  logic [13:0] word;

  initial begin
    rst_n = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    clocks(5);
    read_all_ones(all_ones);
    read_status(word);
    check("reset: weights read all ones, status word zero, idle", all_ones && word === 14'd0 && busy === 1'b0 && sel === 12'd0);
    check_gated_clock_still("reset: no gated clock edge over 1000 idle clocks");

    // calibration on the model's element currents
    apply_code(8'd100);
    calibrate(finished);
    check("calibration: completes without err", finished && err === 1'b0 && cal_on === 1'b0);
    check_calibration("calibration");
    for (int k = 0; k < 12; k++) saved_weight_fx[k] = weight_fx[k];
    saved_pedestal_sum = pedestal_sum;
    $display("  weights in counts: %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f, bleed %0.3f",
             weight_fx[0] / 8.0, weight_fx[1] / 8.0, weight_fx[2] / 8.0, weight_fx[3] / 8.0, weight_fx[4] / 8.0,
             weight_fx[5] / 8.0, weight_fx[6] / 8.0, weight_fx[7] / 8.0, weight_fx[8] / 8.0, weight_fx[9] / 8.0,
             weight_fx[10] / 8.0, weight_fx[11] / 8.0, bleed_fx / 8.0);
    check("calibration: held code searched after calibration", sel === reference_search(100));
    sweep_codes("calibration");

    clocks(5);
    check_gated_clock_still("idle: no gated clock edge over 1000 clocks after a search");

    host_races();
    calibration_cases();
    check("no current into out while s_elec is open", open_current == 0);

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
