pulse at code 128 into the electrode

*@ high stim_level_lsb 128.25 1e-4
*@ high stim_err_lsb 0.25 1e-4
*@ low stim_level_lsb 127.6 1e-4
*@ low stim_err_lsb 0.4 1e-4
*@ sourced stim_level_lsb -128.25 1e-4
*@ sourced stim_err_lsb fails
*@ no_current stim_err_lsb fails
*@ short stim_err_lsb fails

.param level=128.25

* the pulse lasts 80 us and is drawn from the electrode, and a pulse at 1.3 ms lies outside the window
vsense node 0 0
ipulse node 0 pwl(0 0 1.3m 0 1.30001m 1u 1.31m 1u 1.31001m 0
+ 1.399995m 0 1.400005m {level*100u*23.4n/80u} 1.479995m {level*100u*23.4n/80u} 1.480005m 0)

.control
echo "case high"
tran 100n 1.52m
let lsb = 2*11.7e-9
.include $ROOT/tb/measure/stim_error.sp

echo "case low"
alterparam level=127.6
reset
tran 100n 1.52m
let lsb = 2*11.7e-9
.include $ROOT/tb/measure/stim_error.sp

echo "case sourced"
alterparam level=-128.25
reset
tran 100n 1.52m
let lsb = 2*11.7e-9
.include $ROOT/tb/measure/stim_error.sp

echo "case short"
alterparam level=128.25
reset
tran 100n 1.45m
let lsb = 2*11.7e-9
.include $ROOT/tb/measure/stim_error.sp

echo "case no_current"
save v(node)
tran 100n 1.52m
let lsb = 2*11.7e-9
.include $ROOT/tb/measure/stim_error.sp
.endc
.end
