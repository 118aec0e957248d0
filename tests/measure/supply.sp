supply currents

*@ loads vdd_ua 3 1e-6
*@ loads vddh_ua 1.5 1e-6
*@ loads delivered_ua 6 1e-6
*@ loads supply_ua 4.5 1e-6
*@ no_vddh supply_ua fails

* a start-up spike before the window must not count
vdd vdd 0 1.8
vddh vddh 0 3.3
vdc out 0 1.65
idd vdd 0 pwl(0 50u 10u 50u 10.01u 3u)
iddh vddh 0 1.5u
iout out 0 6u

.control
echo "case loads"
tran 20n 40u
.include $ROOT/tb/measure/supply.sp

echo "case no_vddh"
save i(vdd) i(vdc)
tran 20n 40u
.include $ROOT/tb/measure/supply.sp
.endc
.end
