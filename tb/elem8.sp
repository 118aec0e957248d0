elmis element measurement: on-chip dual-slope counts against each element's dc current

.include $ROOT/spice/elmis_top.spice

xtop ibias irst out t_sel11 t_sel10 t_sel9 t_sel8 t_sel7 l_sel6 l_sel5 l_sel4 l_sel3 l_sel2 l_sel1 l_sel0
+ l_s_rst t_s_dump l_s_int t_s_elec l_mute l_cal_on cmp vdd vddh 0 elmis_top

* bench references
iref 0 ibias 1u
rref ibias 0 1g
cref ibias 0 1p
irst 0 irst 11.7n
rrst irst 0 10t
crst irst 0 2p

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* dc levels into out while the logic is held in reset: the bleed alone, then elements 7 to 11
* with it, 10 us each from 1 us; the bench then hands sel, s_elec and s_dump back to the logic
vphase dc_phase 0 pwl(0 1 62u 1 62.002u 0)
vdc7 dc_sel7 0 pwl(0 0 11u 0 11.002u {vdd} 21u {vdd} 21.002u 0)
vdc8 dc_sel8 0 pwl(0 0 21u 0 21.002u {vdd} 31u {vdd} 31.002u 0)
vdc9 dc_sel9 0 pwl(0 0 31u 0 31.002u {vdd} 41u {vdd} 41.002u 0)
vdc10 dc_sel10 0 pwl(0 0 41u 0 41.002u {vdd} 51u {vdd} 51.002u 0)
vdc11 dc_sel11 0 pwl(0 0 51u 0 51.002u {vdd} 61u {vdd} 61.002u 0)
vdcelec dc_elec 0 pwl(0 0 1u 0 1.002u {vdd} 61u {vdd} 61.002u 0)
vdcdump dc_dump 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 61u 0 61.002u {vdd})
bsel7 m_sel7 0 v = v(dc_phase) > 0.5 ? v(dc_sel7) : v(l_sel7)
bsel8 m_sel8 0 v = v(dc_phase) > 0.5 ? v(dc_sel8) : v(l_sel8)
bsel9 m_sel9 0 v = v(dc_phase) > 0.5 ? v(dc_sel9) : v(l_sel9)
bsel10 m_sel10 0 v = v(dc_phase) > 0.5 ? v(dc_sel10) : v(l_sel10)
bsel11 m_sel11 0 v = v(dc_phase) > 0.5 ? v(dc_sel11) : v(l_sel11)
belec m_s_elec 0 v = v(dc_phase) > 0.5 ? v(dc_elec) : v(l_s_elec)
bdump m_s_dump 0 v = v(dc_phase) > 0.5 ? v(dc_dump) : v(l_s_dump)
rsel7 m_sel7 t_sel7 50
rsel8 m_sel8 t_sel8 50
rsel9 m_sel9 t_sel9 50
rsel10 m_sel10 t_sel10 50
rsel11 m_sel11 t_sel11 50
relec m_s_elec t_s_elec 50
rdump m_s_dump t_s_dump 50

* reset until 63 us, one calibration from 64 us, then every stored value from 1.065 ms
vrstn in_rstn_a 0 pwl(0 0 63u 0 63.002u {vdd})
vcal in_cal_a 0 pwl(0 0 64u 0 64.002u {vdd} 64.5u {vdd} 64.502u 0)
vwr in_wr_a 0 0
vstim in_stim_a 0 0
rrstn in_rstn_a in_rstn 50
rcal in_cal_a in_cal 50
rwr in_wr_a in_wr 50
rstim in_stim_a in_stim 50
vcode in_code_a 0 0
rcode7 in_code_a in_code7 50
rcode6 in_code_a in_code6 50
rcode5 in_code_a in_code5 50
rcode4 in_code_a in_code4 50
rcode3 in_code_a in_code3 50
rcode2 in_code_a in_code2 50
rcode1 in_code_a in_code1 50
rcode0 in_code_a in_code0 50
vrsel3 in_rsel3_a 0 pwl(0 {vdd} 1.065m {vdd} 1.065002m 0 1.069m 0 1.069002m {vdd})
vrsel2 in_rsel2_a 0 pwl(0 {vdd} 1.065m {vdd} 1.065002m 0 1.067m 0 1.067002m {vdd} 1.069m {vdd} 1.069002m 0 1.071m 0 1.071002m {vdd})
vrsel1 in_rsel1_a 0 pwl(0 {vdd} 1.065m {vdd} 1.065002m 0 1.066m 0 1.066002m {vdd} 1.067m {vdd} 1.067002m 0 1.068m 0 1.068002m {vdd} 1.069m {vdd} 1.069002m 0 1.07m 0 1.070002m {vdd} 1.071m {vdd} 1.071002m 0 1.072m 0 1.072002m {vdd})
vrsel0 in_rsel0_a 0 pwl(0 0 1.0655m 0 1.065502m {vdd} 1.066m {vdd} 1.066002m 0 1.0665m 0 1.066502m {vdd} 1.067m {vdd} 1.067002m 0 1.0675m 0 1.067502m {vdd} 1.068m {vdd} 1.068002m 0 1.0685m 0 1.068502m {vdd} 1.069m {vdd} 1.069002m 0 1.0695m 0 1.069502m {vdd} 1.07m {vdd} 1.070002m 0 1.0705m 0 1.070502m {vdd} 1.071m {vdd} 1.071002m 0 1.0715m 0 1.071502m {vdd} 1.072m {vdd} 1.072002m 0)
rrsel3 in_rsel3_a in_rsel3 50
rrsel2 in_rsel2_a in_rsel2 50
rrsel1 in_rsel1_a in_rsel1 50
rrsel0 in_rsel0_a in_rsel0 50

.include $ROOT/tb/ctrl.inc

* the logic's input on cmp
xcmpload cmp 0 0 vdd vdd cmp_nc sky130_fd_sc_hd__buf_2

vout out 0 1.65

* klu is about 15 % faster here, and this deck runs no .noise
* the gain figures need the charge on int to 1e-4: at reltol=1e-3 identical pedestals
* scattered by 0.2 counts and trapezoidal ringing on i(vout) moved the dc levels by 0.03 %
.option klu method=gear reltol=1e-5

.control
set num_threads=1
save v(vdd) v(vddh) i(vout) v(cmp) v(l_busy) v(l_err) v(l_s_int)
+ v(xtop.int) v(xtop.xsink.o) v(xtop.s_int_h) v(xtop.mute_h)
+ v(l_rd13) v(l_rd12) v(l_rd11) v(l_rd10) v(l_rd9) v(l_rd8) v(l_rd7) v(l_rd6) v(l_rd5) v(l_rd4) v(l_rd3) v(l_rd2) v(l_rd1) v(l_rd0)
tran 50n 1.073m

let t_cal = 64u
let t_cal_settled = 65u
let t_read = 1.065m
let half_clock = 50n
let irst = 11.7n

* read-back word, signed 14 bits
.include $ROOT/tb/measure/word.sp
set err_name = err_end
.include $ROOT/tb/measure/cal_error.sp
.include $ROOT/tb/measure/cal_time.sp

* dc current of the bleed alone and of elements 7 to 11 with it
compose dc_elements values 7 8 9 10 11
let t_dc = 1u
let dc_slot = 10u
.include $ROOT/tb/measure/dc_levels.sp

.include $ROOT/tb/measure/element_current.sp

* analog counts of every measurement and the gain of elements 8 to 11
.include $ROOT/tb/measure/analog_counts.sp
.include $ROOT/tb/measure/gain_error.sp

* window of element 11, and o against int at each window start
let window_measurement = 21
.include $ROOT/tb/measure/window.sp
.endc
.end
