`timescale 1ns/1ps

// The synthesised elmis_ctrl from reset into the idle state of the idd bench: code 255
// written, no calibration, stim high. Every net of the netlist is dumped from the idle
// point on, so tb/idd.tcl reads each net's level and any net that still toggles.
module idd_idle_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal = 1'b0;
  logic [7:0]  code = 8'd255;
  logic        wr = 1'b0;
  logic        stim = 1'b0;
  logic        cmp = 1'b0;
  logic [3:0]  rsel = 4'd0;
  wire         busy, err, s_rst, s_dump, s_int, s_elec, mute, cal_on;
  wire  [13:0] rdata;
  wire  [11:0] sel;
  string       vcd;

  elmis_ctrl dut (.clk, .rst_n, .cal, .code, .wr, .stim, .cmp, .rsel, .busy, .err, .rdata,
                  .sel, .s_rst, .s_dump, .s_int, .s_elec, .mute, .cal_on);

  always #50 clk = ~clk;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("FATAL: no +vcd=FILE");
      $finish;
    end

    #1000 rst_n = 1'b1;
    #1000 wr = 1'b1;
    #100 wr = 1'b0;
    wait (!busy);
    #(10000 - $realtime) stim = 1'b1;

    // idle from 20 clocks after stim, then 100 clocks of watching
    #2000;
    if (busy) begin
      $display("FATAL: busy is still high in the idle state");
      $finish;
    end
    $dumpfile(vcd);
    $dumpvars(1, dut);
    #10000;
    $display("idle from %0t", $realtime);
    $finish;
  end
endmodule
