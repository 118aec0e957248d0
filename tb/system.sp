elmis whole circuit: on-chip calibration, 16 levels, a pulse into the electrode, a second calibration

.include $ROOT/spice/elmis_top.spice

xtop ibias irst out l_sel11 l_sel10 l_sel9 l_sel8 l_sel7 l_sel6 l_sel5 l_sel4 l_sel3 l_sel2 l_sel1 l_sel0
+ l_s_rst l_s_dump l_s_int l_s_elec l_mute l_cal_on cmp vdd vddh 0 elmis_top

* bench references
iref 0 ibias 1u
rref ibias 0 1g
cref ibias 0 1p
irst 0 irst 11.7n
rrst irst 0 10t
crst irst 0 2p

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

.include $ROOT/tb/system_stim.inc

.include $ROOT/tb/ctrl.inc

* the logic's input on cmp
xcmpload cmp 0 0 vdd vdd cmp_nc sky130_fd_sc_hd__buf_2

* out on a 1.65 V bench node for the levels, on the electrode for the pulse
sdc out nodedc ctldc 0 bench_switch
sel out nodeel ctlel 0 bench_switch
vdc nodedc 0 1.65
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* electrode
vsense nodeel e1 0
re e1 e2 10k
ce e2 ecm 1n
rep e2 ecm 10meg
vecm ecm 0 1.65

* klu is about 15 % faster here, and this deck runs no .noise
* the weights need the charge on int to 1e-4, which reltol=1e-3 does not give
.option klu method=gear reltol=1e-5

.control
set num_threads=1
save v(vdd) i(vdc) i(vsense) v(l_busy) v(l_err) v(l_s_rst) v(xtop.int) v(xtop.x) v(cmp)
+ v(l_rd13) v(l_rd12) v(l_rd11) v(l_rd10) v(l_rd9) v(l_rd8) v(l_rd7) v(l_rd6) v(l_rd5) v(l_rd4) v(l_rd3) v(l_rd2) v(l_rd1) v(l_rd0)
tran 50n 2.54m

* read-back word, signed 14 bits
.include $ROOT/tb/measure/word.sp

* calibration time
let t_cal = 2u
let t_cal_settled = 3u
let t_read = 1.005m
.include $ROOT/tb/measure/cal_time.sp
set err_name = err_first
.include $ROOT/tb/measure/cal_error.sp

* raw count of every measurement, at each end of a measurement
.include $ROOT/tb/measure/counts.sp

* stored values after the first and the second calibration
.include $ROOT/tb/measure/recal_drift.sp

* levels, dc current into the 1.65 V node
let lsb = 2*11.7e-9
.include $ROOT/tb/measure/level_error.sp

* pulse at code 128 into the electrode
.include $ROOT/tb/measure/stim_error.sp

* first calibration for the datasheet, in the run folder
linearize v(xtop.int) v(cmp) v(l_s_rst)
wrdata calibration_wave.txt v(xtop.int) v(cmp) v(l_s_rst)
.endc
.end
