calibration time and error flag

*@ early cal_time_us 298.005 0.001
*@ early err_cal 1 1e-9
*@ late cal_time_us 498.005 0.001
*@ late err_cal 0 1e-9
*@ short cal_time_us fails
*@ short err_cal fails

.param t_done=300u err_level=1.8

* a glitch before 3 us and a new start at 700 us must be ignored
vbusy l_busy 0 pwl(0 0 1u 0 1.01u 1.8 2u 1.8 2.01u 0 2.1u 0 2.11u 1.8 {t_done} 1.8 {t_done+10n} 0 700u 0 700.01u 1.8)
verr l_err 0 pwl(0 0 1m 0 1.001m {err_level})

.control
set err_name = err_level_end
let t_cal = 2u
let t_cal_settled = 3u
let t_read = 1.005m

echo "case early"
tran 1u 1.1m
.include $ROOT/tb/measure/cal_time.sp
.include $ROOT/tb/measure/cal_error.sp

echo "case late"
alterparam t_done=500u
alterparam err_level=0
reset
tran 1u 1.1m
.include $ROOT/tb/measure/cal_time.sp
.include $ROOT/tb/measure/cal_error.sp

echo "case short"
alterparam t_done=500u
alterparam err_level=1.8
reset
tran 1u 0.45m
.include $ROOT/tb/measure/cal_time.sp
.include $ROOT/tb/measure/cal_error.sp
.endc
.end
