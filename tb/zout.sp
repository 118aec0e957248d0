elmis output impedance at 6 uA

.include $ROOT/spice/elmis_bias.spice
.include $ROOT/spice/elmis_dac.spice
.include $ROOT/spice/elmis_sink.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* bias from the 1 uA reference
iref vdd ibias dc 1u
rref vdd ibias 1g
cref vdd ibias 1p
xbias ibias ng vx_ref vr vrr vt ibp_amp ibn_cmp 0 vdd vddh 0 elmis_bias
xcomp ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output path
xdac x ng sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd 0 elmis_dac
xsink x x out vr vrr vx_ref ibp_amp s_elec_h s_int_h s_dump_h mute_h pd_h vddh 0 elmis_sink
vout out 0 1.65

* elements 11, 10, 9, 8, 4 and 3 with the bleed, 6.00 uA nominal
vselon selon 0 {vdd}
rsel0 0 sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50
rsel3 selon sel3 50
rsel4 selon sel4 50
rsel5 0 sel5 50
rsel6 0 sel6 50
rsel7 0 sel7 50
rsel8 selon sel8 50
rsel9 selon sel9 50
rsel10 selon sel10 50
rsel11 selon sel11 50

* steering, o on the electrode
vsteer steerd 0 {vddh}
rdump 0 s_dump_h 50
rint 0 s_int_h 50
relec steerd s_elec_h 50
rmute 0 mute_h 50
* arm switch off, as outside calibration
rpd steerd pd_h 50

* a 10 GOhm output moves the current by 1 pA in a 10 mV step
.options reltol=1e-7 abstol=1e-16 vntol=1e-9

.control
set num_threads=1
save vout#branch
op
.include $ROOT/tb/measure/output_current.sp

dc vout 0.8 3.0 0.01
.include $ROOT/tb/measure/min_impedance.sp

* curve for the datasheet, in the run folder
wrdata zout_curve.txt isink
.endc

.end
