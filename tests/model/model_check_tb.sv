`timescale 1ns/1fs

// one calibration of the model, then what tests/model/run.tcl compares with hand results
module model_check_tb;

  logic       clk = 0;
  logic       rst_n;
  logic       cal = 0;
  logic       wr = 0;
  logic       stim = 0;
  logic [7:0] code = 0;
  logic [3:0] rsel = 0;

  wire        busy, err;
  wire [13:0] rdata;

  always #50 clk = ~clk;

  elmis_model dut (
    .clk(clk), .rst_n(rst_n), .cal(cal), .wr(wr), .stim(stim), .code(code), .rsel(rsel),
    .busy(busy), .err(err), .rdata(rdata)
  );

  task automatic wait_idle(input real limit_us);
    real start;
    start = $realtime;
    while (busy !== 1'b0) begin
      #100;
      if ($realtime - start > limit_us * 1e3)
        $fatal(1, "model_check_tb: busy stayed high");
    end
  endtask

  task automatic write_code(input logic [7:0] value);
    code = value;
    #100;
    wr = 1;
    #250;
    wr = 0;
    #200;
    wait_idle(100);
  endtask

  real busy_fell_at;
  always @(negedge busy) busy_fell_at = $realtime;

  initial begin
    real    start;
    logic [11:0] set;

    rst_n = 0;
    #1000;
    rst_n = 1;
    #1000;

    // a set's level current without the logic
    if ($value$plusargs("set=%h", set))
      $display("set_current = %.9e", dut.level_current(set));

    start = $realtime;
    cal = 1;
    #500;
    cal = 0;
    wait_idle(3000);
    $display("cal_time_us = %.4f", (busy_fell_at - start) * 1e-3);
    $display("err = %0d", err);

    for (int k = 0; k < 14; k++) begin
      rsel = k;
      #10;
      if (k < 12)
        $display("weight_%0d = %0d", k, $signed(rdata));
      else if (k == 12)
        $display("pedestal_sum = %0d", rdata);
      else
        $display("bleed_weight = %0d", $signed(rdata));
    end

    // out carries a level only while stim is high, and nothing at code 0
    write_code(255);
    $display("idle_current = %.9e", dut.i_out);
    stim = 1;
    #500;
    $display("code255_current = %.9e", dut.i_out);
    stim = 0;
    #500;
    write_code(0);
    stim = 1;
    #500;
    $display("code0_current = %.9e", dut.i_out);
    stim = 0;
    #500;
    $finish;
  end

endmodule
