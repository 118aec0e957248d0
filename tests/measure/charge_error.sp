charge of a 100 us pulse against its dc current

*@ high idc_ua 6 1e-6
*@ high charge_pc 600.702 1e-4
*@ high q_err_lsb 0.3 1e-4
*@ low q_err_lsb 0.4 1e-4
*@ short q_err_lsb fails
*@ no_current q_err_lsb fails

.param pulse=6.00702u

* 6 uA dc level, then the pulse into the electrode for exactly 100 us
vdc node 0 1.65
idc node 0 pwl(0 0 40u 0 40.01u 6u 60u 6u 60.01u 0)
vsense enode 0 0
ipulse 0 enode pwl(0 0 79.995u 0 80.005u {pulse} 179.995u {pulse} 180.005u 0)

.control
echo "case high"
tran 20n 200u
let lsb = 2*11.7e-9
let width = 100e-6
.include $ROOT/tb/measure/charge_error.sp

* a charge that is both low and of the other sign
echo "case low"
alterparam pulse=-5.99064u
reset
tran 20n 200u
let lsb = 2*11.7e-9
let width = 100e-6
.include $ROOT/tb/measure/charge_error.sp

echo "case short"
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
