.subckt elmis_integ irst int vr vcg s_rst_h vddh vss

* integrating capacitor, 4 x 750 fF at typical (2.0 fF/um2, 0.19 fF/um edge)
* top plate on int, so the met3 plate and its substrate capacitance sit on vss
xcap0 int vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcap1 int vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcap2 int vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcap3 int vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* reset transmission gate to vr
* the nfet alone barely conducts near 1.9 V with 3.0 V on its gate, so a pfet is placed beside it
* minimum width and l=1 keep off leakage and charge injection small
xrstinvp rstb s_rst_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstinvn rstb s_rst_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstn int s_rst_h vr vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstp int rstb vr vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* restore input, common gate
* l=4 keeps the pin within a few mV while int moves from 0.9 to 1.93 V
xcg int vcg irst vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends elmis_integ
