charge of a 100 us pulse against its dc current

*@ high idc_ua 6 1e-6
*@ high charge_pc 600.702 1e-4
*@ high q_err_lsb 0.3 1e-4
*@ low q_err_lsb 0.4 1e-4
*@ sourced_pulse charge_pc -600.702 1e-4
*@ sourced_pulse q_err_lsb fails
*@ sourced_level idc_ua -6 1e-6
*@ sourced_level q_err_lsb fails
*@ sourced_both q_err_lsb fails
*@ short q_err_lsb fails
*@ no_current q_err_lsb fails

.param level=6u pulse=6.00702u

* 6 uA dc level drawn from the bench node, then the pulse drawn from the electrode for exactly 100 us
vdc node 0 1.65
idc node 0 pwl(0 0 40u 0 40.01u {level} 60u {level} 60.01u 0)
vsense enode 0 0
ipulse enode 0 pwl(0 0 79.995u 0 80.005u {pulse} 179.995u {pulse} 180.005u 0)

.control
echo "case high"
tran 20n 200u
let lsb = 2*11.7e-9
let width = 100e-6
.include $ROOT/tb/measure/charge_error.sp

echo "case low"
alterparam pulse=5.99064u
reset
tran 20n 200u
let lsb = 2*11.7e-9
let width = 100e-6
.include $ROOT/tb/measure/charge_error.sp

echo "case sourced_pulse"
alterparam pulse=-6.00702u
reset
tran 20n 200u
let lsb = 2*11.7e-9
let width = 100e-6
.include $ROOT/tb/measure/charge_error.sp

echo "case sourced_level"
alterparam level=-6u
alterparam pulse=6.00702u
reset
tran 20n 200u
let lsb = 2*11.7e-9
let width = 100e-6
.include $ROOT/tb/measure/charge_error.sp

* both sourced would read 0.3 LSB if only the difference counted
echo "case sourced_both"
alterparam level=-6u
alterparam pulse=-6.00702u
reset
tran 20n 200u
let lsb = 2*11.7e-9
let width = 100e-6
.include $ROOT/tb/measure/charge_error.sp

echo "case short"
alterparam level=6u
alterparam pulse=6.00702u
reset
tran 20n 190u
let lsb = 2*11.7e-9
let width = 100e-6
.include $ROOT/tb/measure/charge_error.sp

echo "case no_current"
save i(vdc)
tran 20n 200u
let lsb = 2*11.7e-9
let width = 100e-6
.include $ROOT/tb/measure/charge_error.sp
.endc
.end
