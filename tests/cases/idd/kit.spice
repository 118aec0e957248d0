* a three-cell kit for the partition tests
.subckt cell_gate CLK GATE VGND VNB VPB VPWR GCLK
X0 a b c d nfet
X1 a b c d nfet
X2 a b c d nfet
X3 a b c d nfet
.ends
.subckt cell_buf A VGND VNB VPB VPWR X
X0 a b c d nfet
X1 a b c d nfet
.ends
.subckt cell_inv A VGND VNB VPB VPWR Y
X0 a b c d nfet
X1 a b c d nfet
.ends
