analog counts of every measurement and the gain of elements 8 to 11

*@ first analog_count_0 35 1e-6
*@ first analog_count_1 20.1 1e-6
*@ first analog_count_9 41 1e-6
*@ first analog_count_10 20.95 1e-6
*@ first analog_count_18 120.5 1e-6
*@ first analog_count_21 820.21 1e-6
*@ first gain_pct_8 0.05 1e-6
*@ first gain_pct_9 0 1e-6
*@ first gain_pct_10 0.02 1e-6
*@ first gain_pct_11 -0.03 1e-6
*@ first gain_err_pct 0.05 1e-6
*@ last gain_pct_8 0.03 1e-6
*@ last gain_pct_9 -0.01 1e-6
*@ last gain_pct_10 0 1e-6
*@ last gain_pct_11 -0.05 1e-6
*@ last gain_err_pct 0.05 1e-6
*@ short analog_count_20 420.53 1e-6
*@ short analog_count_21 fails
*@ short gain_pct_11 fails
*@ short gain_err_pct fails
*@ no_cmp analog_count_0 fails
*@ no_cmp gain_err_pct fails
*@ dc_missing gain_err_pct fails

.param half_clock=10n gain8=0.05 gain9=0 gain10=0.02 gain11=-0.03

* counts in half clocks: the discarded pedestal, eight pedestals of 20.45 on average, the
* 16-clock pedestal, then elements 0 to 11 above the average pedestal. A meas result keeps
* seven digits, so every crossing lies on a 100 ps grid.
.param count0=35 count1=20.1 count2=20.3 count3=20.2 count4=20.4
.param count5=20.6 count6=20.5 count7=20.8 count8=20.7 count9=41
.param pedestal=20.45
.param count10={pedestal+0.5} count11={pedestal+1} count12={pedestal+2} count13={pedestal+4}
.param count14={pedestal+8} count15={pedestal+16} count16={pedestal+32} count17={pedestal+64}
.param count18={pedestal+100*(1+gain8/100)} count19={pedestal+200*(1+gain9/100)}
.param count20={pedestal+400*(1+gain10/100)} count21={pedestal+800*(1+gain11/100)}

* windows open every 10 us from 11 us, after one before t_cal that must be ignored. The edges
* are pwl because a pulse source steps over the end of a 1 ns edge.
vint l_s_int 0 pwl(0 0
+ 1u 0 1.001u 1.8 4u 1.8 4.001u 0  11u 0 11.001u 1.8 14u 1.8 14.001u 0
+ 21u 0 21.001u 1.8 24u 1.8 24.001u 0  31u 0 31.001u 1.8 34u 1.8 34.001u 0
+ 41u 0 41.001u 1.8 44u 1.8 44.001u 0  51u 0 51.001u 1.8 54u 1.8 54.001u 0
+ 61u 0 61.001u 1.8 64u 1.8 64.001u 0  71u 0 71.001u 1.8 74u 1.8 74.001u 0
+ 81u 0 81.001u 1.8 84u 1.8 84.001u 0  91u 0 91.001u 1.8 94u 1.8 94.001u 0
+ 101u 0 101.001u 1.8 104u 1.8 104.001u 0  111u 0 111.001u 1.8 114u 1.8 114.001u 0
+ 121u 0 121.001u 1.8 124u 1.8 124.001u 0  131u 0 131.001u 1.8 134u 1.8 134.001u 0
+ 141u 0 141.001u 1.8 144u 1.8 144.001u 0  151u 0 151.001u 1.8 154u 1.8 154.001u 0
+ 161u 0 161.001u 1.8 164u 1.8 164.001u 0  171u 0 171.001u 1.8 174u 1.8 174.001u 0
+ 181u 0 181.001u 1.8 184u 1.8 184.001u 0  191u 0 191.001u 1.8 194u 1.8 194.001u 0
+ 201u 0 201.001u 1.8 204u 1.8 204.001u 0  211u 0 211.001u 1.8 214u 1.8 214.001u 0
+ 221u 0 221.001u 1.8 224u 1.8 224.001u 0)
* cmp rises each window's count of half clocks after it opens, and once before t_cal
vcmp cmp 0 pwl(0 0 1.2u 0 1.201u 1.8 1.5u 1.8 1.501u 0
+ {11u+count0*half_clock} 0 {11u+count0*half_clock+1n} 1.8 20u 1.8 20.001u 0
+ {21u+count1*half_clock} 0 {21u+count1*half_clock+1n} 1.8 30u 1.8 30.001u 0
+ {31u+count2*half_clock} 0 {31u+count2*half_clock+1n} 1.8 40u 1.8 40.001u 0
+ {41u+count3*half_clock} 0 {41u+count3*half_clock+1n} 1.8 50u 1.8 50.001u 0
+ {51u+count4*half_clock} 0 {51u+count4*half_clock+1n} 1.8 60u 1.8 60.001u 0
+ {61u+count5*half_clock} 0 {61u+count5*half_clock+1n} 1.8 70u 1.8 70.001u 0
+ {71u+count6*half_clock} 0 {71u+count6*half_clock+1n} 1.8 80u 1.8 80.001u 0
+ {81u+count7*half_clock} 0 {81u+count7*half_clock+1n} 1.8 90u 1.8 90.001u 0
+ {91u+count8*half_clock} 0 {91u+count8*half_clock+1n} 1.8 100u 1.8 100.001u 0
+ {101u+count9*half_clock} 0 {101u+count9*half_clock+1n} 1.8 110u 1.8 110.001u 0
+ {111u+count10*half_clock} 0 {111u+count10*half_clock+1n} 1.8 120u 1.8 120.001u 0
+ {121u+count11*half_clock} 0 {121u+count11*half_clock+1n} 1.8 130u 1.8 130.001u 0
+ {131u+count12*half_clock} 0 {131u+count12*half_clock+1n} 1.8 140u 1.8 140.001u 0
+ {141u+count13*half_clock} 0 {141u+count13*half_clock+1n} 1.8 150u 1.8 150.001u 0
+ {151u+count14*half_clock} 0 {151u+count14*half_clock+1n} 1.8 160u 1.8 160.001u 0
+ {161u+count15*half_clock} 0 {161u+count15*half_clock+1n} 1.8 170u 1.8 170.001u 0
+ {171u+count16*half_clock} 0 {171u+count16*half_clock+1n} 1.8 180u 1.8 180.001u 0
+ {181u+count17*half_clock} 0 {181u+count17*half_clock+1n} 1.8 190u 1.8 190.001u 0
+ {191u+count18*half_clock} 0 {191u+count18*half_clock+1n} 1.8 200u 1.8 200.001u 0
+ {201u+count19*half_clock} 0 {201u+count19*half_clock+1n} 1.8 210u 1.8 210.001u 0
+ {211u+count20*half_clock} 0 {211u+count20*half_clock+1n} 1.8 220u 1.8 220.001u 0
+ {221u+count21*half_clock} 0 {221u+count21*half_clock+1n} 1.8 230u 1.8 230.001u 0)

.control
set num_threads=1
let t_cal = 2u
let half_clock = 10n
let irst = 11.7n
compose dc_elements values 7 8 9 10 11
let dc_count = 5
let dc_found = 5

* weights of exactly 100, 200, 400 and 800 counts for elements 8 to 11
compose dc_net values 50 73.125 146.25 292.5 585

echo "case first"
tran 20n 231u
.include $ROOT/tb/measure/analog_counts.sp
.include $ROOT/tb/measure/gain_error.sp

echo "case last"
alterparam gain8=0.03
alterparam gain9=-0.01
alterparam gain10=0
alterparam gain11=-0.05
reset
tran 20n 231u
.include $ROOT/tb/measure/analog_counts.sp
.include $ROOT/tb/measure/gain_error.sp

* the run ends before cmp rises in the last window
echo "case short"
alterparam gain8=0.05
alterparam gain9=0
alterparam gain10=0.02
alterparam gain11=-0.03
reset
tran 20n 221.1u
.include $ROOT/tb/measure/analog_counts.sp
.include $ROOT/tb/measure/gain_error.sp

echo "case no_cmp"
save v(l_s_int)
tran 20n 231u
.include $ROOT/tb/measure/analog_counts.sp
.include $ROOT/tb/measure/gain_error.sp

* one dc slot lost, so the counts alone must not give a gain error
echo "case dc_missing"
delete all
tran 20n 231u
let dc_found = 4
.include $ROOT/tb/measure/analog_counts.sp
.include $ROOT/tb/measure/gain_error.sp
.endc
.end
