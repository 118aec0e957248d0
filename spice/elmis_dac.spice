.subckt elmis_dac x ng sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss

* elements
* whole numbers of W = 1 um, L = 1 um units (6 nA each at the ng bias), so none is at
* minimum size, with fingers near 10 um wide
xe0 d0 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1 d1 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe2 d2 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe3 d3 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xe4 d4 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xe5 d5 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xe6 d6 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=29 nf=3 ad=5.6067 as=5.6067 pd=39.8267 ps=39.8267
xe7 d7 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xe8 d8 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=88 nf=9 ad=14.1778 as=14.1778 pd=100.6778 ps=100.6778
xe9 d9 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=154 nf=16 ad=22.33 as=25.1212 pd=158.64 ps=178.47
xe10 d10 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=269 nf=27 ad=40.4496 as=40.4496 pd=287.083 ps=287.083
xe11 d11 ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=471 nf=48 ad=68.295 as=71.1406 pd=484.92 ps=505.125

* bleed, two units, always on
xeb db ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drain switches
* minimum switches drop under 10 mV up to element 9 and put about 0.3 fF each on x
xs0 x sel0 d0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1 x sel1 d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 x sel2 d2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 x sel3 d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 x sel4 d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 x sel5 d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 x sel6 d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7 x sel7 d7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8 x sel8 d8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9 x sel9 d9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* doubled for 1.6 and 2.8 uA
xs10 x sel10 d10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs11 x sel11 d11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* always-on switch matches the drain of the bleed to that of an element
xsb x vdd db vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends elmis_dac
