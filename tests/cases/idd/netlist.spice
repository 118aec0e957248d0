* a clock buffer before the gate, which sits last
.SUBCKT elmis_ctrl clk en vdd vss
X0 en vss vss vdd vdd n1 cell_inv
X1 n1 vss vss vdd vdd n2 cell_inv
X2 clk vss vss vdd vdd clkb cell_buf
X3 n2 vss vss vdd vdd n3 cell_inv
X4 n3 vss vss vdd vdd n4 cell_inv
X5 clkb n4 vss vss vdd vdd gclk cell_gate
.ENDS
