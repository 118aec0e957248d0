.subckt elmis_bias ibias ng vx_ref vr vrr vt ibp_amp ibn_cmp ref_en_h vdd vddh vss

* every ratio is made of repeated unit devices, because the kit bins each
* width separately and a W = 5 pfet carries 1.85 times a W = 1 one, not 5.
* the units that set ng are 4 um by 8 um: at 1 um by 2 um their mismatch set the scale of every
* element, and one ss_cold seed read its weights 13 % below nominal, 250.5 LSB in all, short of 255

* reference diode, five units of 200 nA
xmref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core pfet diode, 200 nA
xmn1 pcore ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcore pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* element gate, 2 uA into a diode of 320 element units (6.25 nA a unit)
* ng is made stiff because two kicks land on it. An element's drain switch kicks it at
* every arm, and the dip of X at every window start couples in through the large
* elements' gate-drain capacitance (they read 0.3 % low at ff_hot with 1 uA)
xmpng1 ng pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpng2 ng pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpng3 ng pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpng4 ng pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpng5 ng pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpng6 ng pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpng7 ng pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpng8 ng pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpng9 ng pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpng10 ng pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmng ng ng vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=49.3 as=49.3 pd=361.6 ps=361.6

* vx_ref, lvt diode at 100 nA (two units in series)
xmpvx1 vx_ref pcore pvx vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpvx2 pvx pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvx vx_ref vx_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=10 ad=0.35 as=0.35 pd=2.98 ps=2.98

* vddh pfet diode, 400 nA through thick cascodes so the thin sinks stay under vdd
xmn2a nc2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b nc2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 phv vdd nc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmphv1 phv phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmphv2 phv phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier bias, 100 nA sunk (two units in series)
xmn3a nc3a ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3b nc3 ibias nc3a vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 ibp_amp vdd nc3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier bias, another 100 nA during calibration
* the loop's crossover rises from about 0.6 to 0.9 MHz while o ramps, so X lags less and the
* large elements lose less of their window charge. A third 100 nA left 45.2 deg at ff_hot with the bleed alone
xmn3c nc3c ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3d nc3d ibias nc3c vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3b nc3e vdd nc3d vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable, thick because ref_en_h swings to vddh
xms3 ibp_amp ref_en_h nc3e vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vr, thick pfet follower on a thin lvt pfet diode below vdd: sinks the restore current and the reset's kick
* vdd rises at the fast corner while both thresholds fall, so vr rises from 2.06 V at ss_cold to
* 2.50 V at ff_hot, and int stays above 1.4 V with element 11. A stack from vss gave 1.79 V at
* ff_hot, and the cascode neared triode at the end of element 11's window
xmn5 vb ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr1 vr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr2 vr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfr vss vb vr vr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvr vss vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vrr, replica of vr for arming node o, calibration only
* 32 units (6.4 uA) carry element 11 and the bleed with the follower still at 2 uA or more,
* and the follower is wide so that vrr stays within 40 mV of vr from no load to 4 uA
xmprr1 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr2 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr3 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr4 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr5 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr6 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr7 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr8 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr9 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr10 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr11 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr12 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr13 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr14 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr15 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr16 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr17 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr18 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr19 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr20 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr21 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr22 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr23 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr24 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr25 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr26 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr27 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr28 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr29 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr30 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr31 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprr32 nrr phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrr vrr ref_enb nrr vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfrr vss vb vrr vrr sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* enable
xmei ref_enb ref_en_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmen ref_enb ref_en_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vt, 200 nA through a poly resistor above vr, calibration only
* with the source off vt rests at vr, so the comparator input never floats
xmpt nt1 phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmst vt ref_enb nt1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrt vt vr vss sky130_fd_pr__res_high_po w=0.35 l=145

* comparator bias, 200 nA sourced, calibration only
xmpc nc4 phv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsc ibn_cmp ref_enb nc4 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends elmis_bias
