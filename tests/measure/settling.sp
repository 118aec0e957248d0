arm settling after a mute

*@ short arm_0_us 1.98 1e-4
*@ long arm_11_us 4.95 1e-4
*@ quiet arm_3_us fails

.param t_settled=207u peak=0.6

* a step at 200 us, a ramp back from 205 us, and a late wobble that stays inside 1 mV
vx x 0 pwl(0 0.5 200u 0.5 200.01u {peak} 205u {peak} {t_settled} 0.5 212u 0.5 212.5u 0.5005 213u 0.5)

.control
echo "case short"
set case = 0
tran 20n 215u
.include $ROOT/tb/measure/settling.sp

echo "case long"
set case = 11
alterparam t_settled=210u
reset
tran 20n 215u
.include $ROOT/tb/measure/settling.sp

* no step, so err never reaches 1 mV
echo "case quiet"
set case = 3
alterparam peak=0.5
reset
tran 20n 215u
.include $ROOT/tb/measure/settling.sp
.endc
.end
