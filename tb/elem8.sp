elmis element measurement: on-chip dual-slope counts against each element's dc current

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

* reset, one calibration, raw counts during it, then every stored value
vrstn in_rstn_a 0 pwl(0 0 1u 0 1.002u {vdd})
vcal in_cal_a 0 pwl(0 0 2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0)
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
vrsel3 in_rsel3_a 0 pwl(0 {vdd} 1.005m {vdd} 1.005002m 0 1.009m 0 1.009002m {vdd})
vrsel2 in_rsel2_a 0 pwl(0 {vdd} 1.005m {vdd} 1.005002m 0 1.007m 0 1.007002m {vdd} 1.009m {vdd} 1.009002m 0 1.011m 0 1.011002m {vdd})
vrsel1 in_rsel1_a 0 pwl(0 {vdd} 1.005m {vdd} 1.005002m 0 1.006m 0 1.006002m {vdd} 1.007m {vdd} 1.007002m 0 1.008m 0 1.008002m {vdd} 1.009m {vdd} 1.009002m 0 1.01m 0 1.010002m {vdd} 1.011m {vdd} 1.011002m 0 1.012m 0 1.012002m {vdd})
vrsel0 in_rsel0_a 0 pwl(0 0 1.0055m 0 1.005502m {vdd} 1.006m {vdd} 1.006002m 0 1.0065m 0 1.006502m {vdd} 1.007m {vdd} 1.007002m 0 1.0075m 0 1.007502m {vdd} 1.008m {vdd} 1.008002m 0 1.0085m 0 1.008502m {vdd} 1.009m {vdd} 1.009002m 0 1.0095m 0 1.009502m {vdd} 1.01m {vdd} 1.010002m 0 1.0105m 0 1.010502m {vdd} 1.011m {vdd} 1.011002m 0 1.0115m 0 1.011502m {vdd} 1.012m {vdd} 1.012002m 0)
rrsel3 in_rsel3_a in_rsel3 50
rrsel2 in_rsel2_a in_rsel2 50
rrsel1 in_rsel1_a in_rsel1 50
rrsel0 in_rsel0_a in_rsel0 50


.include $ROOT/tb/ctrl.inc

vout out 0 1.65

* klu is about 15 % faster here, and this deck runs no .noise
.option klu

.control
set num_threads=1
save v(vdd) i(vddh) v(l_busy) v(l_err) v(l_s_rst)
+ v(l_rd13) v(l_rd12) v(l_rd11) v(l_rd10) v(l_rd9) v(l_rd8) v(l_rd7) v(l_rd6) v(l_rd5) v(l_rd4) v(l_rd3) v(l_rd2) v(l_rd1) v(l_rd0)
tran 50n 1.013m

* read-back word, signed 14 bits
.include $ROOT/tb/measure/word.sp
set err_name = err_end
.include $ROOT/tb/measure/cal_error.sp

* one count is a half clock of the restore current, irst/16 of element current
let count_na = 11.7/16

.include $ROOT/tb/measure/element_current.sp
.endc
.end
