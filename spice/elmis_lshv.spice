.subckt elmis_lshv in out_h outb_h vdd vddh vss

* core-side inverse of in
* l=0.5 holds the ff_hot leakage near 0.1 nA, against about 20 nA at l=0.15
xinvp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-downs, wide so that 1.62 V of gate drive beats the latch at vddh 3.6 V
xpdb outb_h in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd out_h inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch, narrow and long to lose the fight
xlatb outb_h out_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlat out_h outb_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends elmis_lshv
