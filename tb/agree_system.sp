elmis whole circuit against the real-number model: on-chip calibration and the 16 levels

* header, netlist, kit cells and the co-simulated logic of the run, written by tb/agree.tcl
* into the run folder
.include agree_system.inc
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

* the logic's input on cmp
xcmpload cmp 0 0 vdd vdd cmp_nc sky130_fd_sc_hd__buf_2

* out on a 1.65 V bench node for the levels, then on the electrode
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
save i(vdc) v(vdd) v(l_busy) v(l_err) v(l_s_int) v(cmp)
+ v(l_rd13) v(l_rd12) v(l_rd11) v(l_rd10) v(l_rd9) v(l_rd8) v(l_rd7) v(l_rd6) v(l_rd5) v(l_rd4) v(l_rd3) v(l_rd2) v(l_rd1) v(l_rd0)
tran 50n 1.372m

let t_cal = 2u
let t_cal_settled = 3u
let half_clock = 50n
.include $ROOT/tb/measure/cal_time.sp
meas tran err_level find v(l_err) at=1m
let result_err = err_level gt 0.9
print result_err

* count of every measurement from the comparator's analog crossing time
.include $ROOT/tb/measure/analog_counts.sp

* stored values of the calibration, read back from 1.005 ms
.include $ROOT/tb/measure/word.sp
let n = 0
repeat 14
  unlet t_word stored
  let t_word = 1.005m + n*0.5u + 0.4u
  meas tran stored find word at=$&t_word
  echo "stored_$&n = $&stored"
  let n = n + 1
end

let lsb = 2*11.7e-9
.include $ROOT/tb/measure/level_error.sp
.endc
.end
