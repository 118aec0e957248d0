`timescale 1ns/1ps

module reset_tb;

  localparam real CLOCK_NS = 100.0;

  logic        clk, rst_n, cal, wr, stim, cmp;
  logic [7:0]  code;
  logic [3:0]  rsel;
  logic        busy, err, s_rst, s_dump, s_int, s_elec, mute, cal_on;
  logic [13:0] rdata;
  logic [11:0] sel;

  elmis_ctrl dut (.*);

  int unknown = 0;
  int seed = 1;

  task automatic count_unknown(input string when);
    logic [19:0] outputs;
    int previous = unknown;
    outputs = {busy, err, cal_on, s_rst, s_dump, s_int, s_elec, mute, sel};
    for (int i = 0; i < 20; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    for (int r = 0; r < 16; r++) begin
      rsel = 4'(r);
      #1;
      for (int i = 0; i < 14; i++)
        if (rdata[i] !== 1'b0 && rdata[i] !== 1'b1) unknown++;
    end
    $display("%s: %0d unknown output bits", when, unknown - previous);
  endtask

  // every input but rst_n at random, clk included
  task automatic toggle_inputs(input real duration_ns);
    real elapsed = 0.0;
    while (elapsed < duration_ns) begin
      {clk, cal, wr, stim, cmp} = 5'($urandom(seed));
      seed = seed + 1;
      code = 8'($urandom(seed));
      rsel = 4'($urandom(seed));
      #7 elapsed += 7.0;
    end
  endtask

  // the host drives its controls after reset, while code and cmp may still float
  task automatic release_reset(input string when);
    cal = 1'b0;
    wr = 1'b0;
    stim = 1'b0;
    code = 'x;
    cmp = 'x;
    fork
      forever #(CLOCK_NS / 2) clk = ~clk;
    join_none
    #(3.3 * CLOCK_NS) rst_n = 1'b1;
    #(20 * CLOCK_NS);
    count_unknown(when);
    disable fork;
  endtask

  initial begin
    // every input unknown, then rst_n low
    {clk, rst_n, cal, wr, stim, cmp, code, rsel} = 'x;
    #10 rst_n = 1'b0;
    #1000;
    clk = 1'b0;
    release_reset("after reset from unknown inputs");

    // reset with every input toggling
    rst_n = 1'b0;
    toggle_inputs(5000.0);
    clk = 1'b0;
    release_reset("after reset with toggling inputs");

    // reset in the middle of a calibration with stim raised
    cmp = 1'b0;
    cal = 1'b1;
    #(5 * CLOCK_NS) cal = 1'b0;
    fork
      forever #(CLOCK_NS / 2) clk = ~clk;
    join_none
    #(200 * CLOCK_NS) stim = 1'b1;
    #13 rst_n = 1'b0;
    disable fork;
    toggle_inputs(2000.0);
    clk = 1'b0;
    release_reset("after reset during a calibration");

    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
