.subckt elmis_comp inp inn ibn_cmp pd_h cmp vdd vddh vss

* bias diode, one unit of 200 nA
xbias ibn_cmp ibn_cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* db rests high and s2 low, the state that inp below inn gives, so cmp cannot pulse high while the bias returns
* grounding db instead would open a path from da through the pair into the switch
xpdinvp pdb pd_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdinvn pdb pd_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbiasoff ibn_cmp pd_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdboff db pdb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2off s2 pd_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first stage, 400 nA tail, inp on the output side
* pair of 40 um2 for a 3 sigma offset near 10 mV
* longer loads would cut the offset further, but their flicker noise then passes 45 uV at ff_hot
xtail0 tail ibn_cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1 tail ibn_cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn da inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinp db inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xloada da da vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 ad=0.44 as=0.44 pd=3.58 ps=3.58
xloadb db da vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 ad=0.44 as=0.44 pd=3.58 ps=3.58

* second stage, twice the load ratio against two sink units, so it balances at db = da
* short driver keeps db light, which sets the delay on the slow ramp
xdrive s2 db vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink0 s2 ibn_cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 s2 ibn_cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer on vddh
xbufp s3 s2 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufn s3 s2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* return to vdd
xoutp cmp s3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn cmp s3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends elmis_comp
