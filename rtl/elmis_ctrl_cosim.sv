`timescale 1ns/1ps

// d_cosim maps the input and output ports onto its two node lists in
// declaration order, most significant bit first. The ivlng shim carries at
// most 32 bits a port (a wider port hangs ngspice), so the 34 output bits
// are split into two ports that fill one node list in dout[33:0] order.
module elmis_ctrl_cosim #(
  parameter int ARM_CLOCKS = 40,
  parameter int SETTLE_CLOCKS = 100,
  parameter int WINDOW_CLOCKS = 8,
  parameter int BLEED_WINDOW_CLOCKS = 16
) (
  input  logic [17:0]  din,
  output logic [33:32] dout_high,
  output logic [31:0]  dout_low
);

  // rst_n starts unknown so that its first level is an edge: the flip-flops clocked by wr, cal
  // and stim see no clock during reset, and an initial 0 would leave them unknown
  logic [17:0] din_known = {1'bx, 17'd0};
  logic        busy, err, cal_on, s_rst, s_dump, s_int, s_elec, mute;
  logic [11:0] sel;
  logic [13:0] rdata;

  // an adc_bridge input between in_low and in_high arrives as x, and 0-x-1
  // would clock every flop twice, so each bit holds its last known level
  always @(din)
    for (int i = 0; i < 18; i++)
      if (din[i] === 1'b0 || din[i] === 1'b1) din_known[i] = din[i];

  elmis_ctrl #(
    .ARM_CLOCKS(ARM_CLOCKS),
    .SETTLE_CLOCKS(SETTLE_CLOCKS),
    .WINDOW_CLOCKS(WINDOW_CLOCKS),
    .BLEED_WINDOW_CLOCKS(BLEED_WINDOW_CLOCKS)
  ) ctrl (
    .rst_n  (din_known[17]),
    .clk    (din_known[16]),
    .cal    (din_known[15]),
    .wr     (din_known[14]),
    .stim   (din_known[13]),
    .cmp    (din_known[12]),
    .code   (din_known[11:4]),
    .rsel   (din_known[3:0]),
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

  assign {dout_high, dout_low} = {busy, err, cal_on, s_rst, s_dump, s_int, s_elec, mute, sel, rdata};

endmodule
