element dc current against the current measured from its weight

*@ all pedestal_sum 1350 1e-9
*@ all dc_na_0 23 1e-3
*@ all measured_na_0 23.4 1e-6
*@ all weight_7 413 1e-9
*@ all w1_over_2w0 1.03125 1e-9
*@ all err_na 2.00625 1e-3
*@ all err11_na 2.5 1e-3
*@ short err_na 2.00625 1e-3
*@ short err11_na fails
*@ no_supply err_na fails

.param t_gate=1m

* falls of l_s_rst at 9.015 us + 10 us (m - 1), cut at t_gate
vtrain train 0 pulse(0 1.8 5u 10n 10n 4u 10u)
vgate gate 0 pwl(0 1 {t_gate} 1 {t_gate+10n} 0)
brst l_s_rst 0 v=v(train)*v(gate)

* vddh draws 1 uA, 2 uA on the pedestal arm and 2 uA plus the element current on its arm
vddh vddh 0 3.3
iload vddh 0 pwl(0 1u
+ 87.015u 1u 87.025u 2u 88.995u 2u 89.005u 1u
+ 107.015u 1u 107.025u 2023n 108.995u 2023n 109.005u 1u
+ 117.015u 1u 117.025u 2047n 118.995u 2047n 119.005u 1u
+ 177.015u 1u 177.025u 2300n 178.995u 2300n 179.005u 1u
+ 217.015u 1u 217.025u 3465n 218.995u 3465n 219.005u 1u)

* weights 32, 66, 413 and 2000 for elements 0, 1, 7 and 11, the pedestal sum 1350, 999 elsewhere
vw w 0 pwl(0 0
+ 1005.100u 32 1005.490u 32
+ 1005.600u 66 1005.990u 66
+ 1006.100u 999 1006.490u 999
+ 1006.600u 999 1006.990u 999
+ 1007.100u 999 1007.490u 999
+ 1007.600u 999 1007.990u 999
+ 1008.100u 999 1008.490u 999
+ 1008.600u 413 1008.990u 413
+ 1009.100u 999 1009.490u 999
+ 1009.600u 999 1009.990u 999
+ 1010.100u 999 1010.490u 999
+ 1010.600u 2000 1010.990u 2000
+ 1011.100u 1350 1011.490u 1350
+ 1011.600u 999 1011.990u 999)

.control
echo "case all"
tran 50n 1.013m
let word = v(w)
let count_na = 11.7/16
.include $ROOT/tb/measure/element_current.sp

echo "case short"
alterparam t_gate=200u
reset
tran 50n 1.013m
let word = v(w)
let count_na = 11.7/16
.include $ROOT/tb/measure/element_current.sp

echo "case no_supply"
save v(l_s_rst) v(w)
tran 50n 1.013m
let word = v(w)
let count_na = 11.7/16
.include $ROOT/tb/measure/element_current.sp
.endc
.end
