* two small subcircuits for the copy of kit cells
.subckt first a b
r1 a b 1k
.ends

.subckt second a b c
r1 a b 1k
r2 b c 2k
.ends second
