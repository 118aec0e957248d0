output current and smallest output impedance

*@ bottom iout_ua 6 1e-6
*@ bottom min_gohm 6.6225 0.03
*@ top iout_ua 6 1e-6
*@ top min_gohm 6.4935 0.03
*@ falling min_gohm fails
*@ dip min_gohm fails
*@ flat min_gohm fails
*@ no_current iout_ua fails
*@ no_current min_gohm fails

.param slope=100p curve=-30p

* 10 GOhm at 1.65 V, with the curve setting the end of the sweep where the impedance is lowest
vout out 0 1.65
bsink out 0 i=6u + {slope}*(v(out) - 1.65) + {curve}*(v(out) - 1.65)*(v(out) - 1.65)

.control
echo "case bottom"
op
.include $ROOT/tb/measure/output_current.sp
dc vout 0.8 3.0 0.01
.include $ROOT/tb/measure/min_impedance.sp

echo "case top"
alterparam curve=20p
reset
op
.include $ROOT/tb/measure/output_current.sp
dc vout 0.8 3.0 0.01
.include $ROOT/tb/measure/min_impedance.sp

* -10 GOhm everywhere
echo "case falling"
alterparam slope=-100p
alterparam curve=0
reset
dc vout 0.8 3.0 0.01
.include $ROOT/tb/measure/min_impedance.sp

* steepest at 0.8 V, but the current falls with the output above 2.65 V
echo "case dip"
alterparam slope=100p
alterparam curve=-50p
reset
dc vout 0.8 3.0 0.01
.include $ROOT/tb/measure/min_impedance.sp

* a current that does not move with the output voltage
echo "case flat"
alterparam slope=0
alterparam curve=0
reset
dc vout 0.8 3.0 0.01
.include $ROOT/tb/measure/min_impedance.sp

echo "case no_current"
alterparam slope=100p
alterparam curve=20p
reset
save v(out)
op
.include $ROOT/tb/measure/output_current.sp
dc vout 0.8 3.0 0.01
.include $ROOT/tb/measure/min_impedance.sp
.endc
.end
