.subckt elmis_sink x xs out int vrr vx_ref ibp_amp s_elec_h s_int_h s_dump_h mute_h pd_h vddh vss

* cascode
* compact: the mute step couples its gate-drain overlap (about 0.4 fF) into o.
* its drain-to-bulk current near out = 3.0 V sets the output impedance, and
* L = 0.7 um gave the least of the lengths tried (0.5, 0.7, 1 and 2 um)
xcas o gate x vss sky130_fd_pr__nfet_g5v0d10v5 L=0.7 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost amplifier bias
xpb ibp_amp ibp_amp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail of 200 nA
xpt tail ibp_amp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* input pair
* small to keep the gate capacitance on x low. xs is x, sensed on its own port
xpx dx xs tail tail sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr dr vx_ref tail tail sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirrors to the output
* long for 46 dB or more at every corner, narrow to keep the mirror poles well above the crossover
xnx dx dx vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnxm up dx vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpu up up vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpum amp up vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr dr dr vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnrm amp dr vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dominant pole
* holds the crossover near 0.8 MHz, below the x pole with the bleed alone (12 nA)
xcg amp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* mute
* while muted the amplifier drives a copy of the cascode on vddh, so x stays at 0.5 V.
* a collapsed x would kick ng through the element overlaps on release, and the
* element current would then take microseconds to settle
xcasd vddh gdump x vss sky130_fd_pr__nfet_g5v0d10v5 L=0.7 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip mute_b mute_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin mute_b mute_h vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* each handover shares charge with the idle gate and dips amp by about 30 mV, restored in under 1 us
xmute gate mute_h vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the mute_h edge couples into the cascode gate through xmute and xgatep; on a bare gate it lifted
* the gate 0.17 V and the current spiked for 0.5 ns, a window 1.6 ns long at ss_cold
xcgate gate vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xgaten amp mute_b gate vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep amp mute_h gate vddh sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdumpn amp mute_h gdump vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdumpp amp mute_b gdump vddh sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the drawing runs gdump along o for about 1.2 fF. gdump rises to the gate voltage as the gate
* falls at the window end, which returns the charge that the gate sends into o through the cascode.
* the kit's smallest capacitor with a layout cell is 4.4 fF, so this one is wiring, in the extracted netlist only
xdoff gdump mute_b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering inverters
xidp dump_b s_dump_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidn dump_b s_dump_h vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiip int_b s_int_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiin int_b s_int_h vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiep elec_b s_elec_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xien elec_b s_elec_h vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering switches
* kept small because o joins int at every window start
xdump o dump_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintn o s_int_h int vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintp o int_b int vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xelecn o s_elec_h out vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xelecp o elec_b out vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* arming on vrr during calibration
* s_int_h turns the arm off with the same edge polarity and driver that mute_h uses to end the
* window, so the window length does not depend on two kinds of transition
xarm o s_int_h arm vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarmen arm pd_h vrr vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends elmis_sink
