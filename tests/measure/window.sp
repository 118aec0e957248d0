window of one measurement and o against int at each window start

*@ last window_err_ns 0.5 1e-6
*@ last int_min_v 1.2 1e-6
*@ last o_minus_int_mv 40 1e-6
*@ early window_err_ns -0.3 1e-6
*@ early int_min_v 1.2 1e-6
*@ early o_minus_int_mv -40 1e-6
*@ fine window_err_ns 0.04 0.005
*@ short window_err_ns fails
*@ short int_min_v fails
*@ short o_minus_int_mv fails
*@ no_mute window_err_ns fails
*@ no_mute int_min_v fails
*@ no_mute o_minus_int_mv 40 1e-6
*@ no_o window_err_ns 0.5 1e-6
*@ no_o o_minus_int_mv fails

.param window_start=111u window_error=0.5n
.param offset_first=-25m offset_middle=10m offset_last=40m

.subckt sink int offset
bo o 0 v=v(int)+v(offset)
.ends

.subckt probes s_source mute_source int_source offset
bs s_int_h 0 v=v(s_source)
bm mute_h 0 v=v(mute_source)
bi int 0 v=v(int_source)
xsink int offset sink
.ends

xtop s_source mute int_source offset probes
vddh vddh 0 3.3

* windows open every 5 us from 6 us, after one before t_cal that must be ignored. s_int_h
* crosses half of vddh 3 ns after each start, and mute_h closes every window but the checked one
* 3 ns late.
vls l_s_int 0 pwl(0 0
+ 1u 0 1.001u 1.8 1.9u 1.8 1.901u 0  6u 0 6.001u 1.8 6.9u 1.8 6.901u 0
+ 11u 0 11.001u 1.8 11.9u 1.8 11.901u 0  16u 0 16.001u 1.8 16.9u 1.8 16.901u 0
+ 21u 0 21.001u 1.8 21.9u 1.8 21.901u 0  26u 0 26.001u 1.8 26.9u 1.8 26.901u 0
+ 31u 0 31.001u 1.8 31.9u 1.8 31.901u 0  36u 0 36.001u 1.8 36.9u 1.8 36.901u 0
+ 41u 0 41.001u 1.8 41.9u 1.8 41.901u 0  46u 0 46.001u 1.8 46.9u 1.8 46.901u 0
+ 51u 0 51.001u 1.8 51.9u 1.8 51.901u 0  56u 0 56.001u 1.8 56.9u 1.8 56.901u 0
+ 61u 0 61.001u 1.8 61.9u 1.8 61.901u 0  66u 0 66.001u 1.8 66.9u 1.8 66.901u 0
+ 71u 0 71.001u 1.8 71.9u 1.8 71.901u 0  76u 0 76.001u 1.8 76.9u 1.8 76.901u 0
+ 81u 0 81.001u 1.8 81.9u 1.8 81.901u 0  86u 0 86.001u 1.8 86.9u 1.8 86.901u 0
+ 91u 0 91.001u 1.8 91.9u 1.8 91.901u 0  96u 0 96.001u 1.8 96.9u 1.8 96.901u 0
+ 101u 0 101.001u 1.8 101.9u 1.8 101.901u 0  106u 0 106.001u 1.8 106.9u 1.8 106.901u 0
+ 111u 0 111.001u 1.8 111.9u 1.8 111.901u 0)
vs s_source 0 pwl(0 0
+ 1.002u 0 1.004u 3.3 1.802u 3.3 1.804u 0  6.002u 0 6.004u 3.3 6.802u 3.3 6.804u 0
+ 11.002u 0 11.004u 3.3 11.802u 3.3 11.804u 0  16.002u 0 16.004u 3.3 16.802u 3.3 16.804u 0
+ 21.002u 0 21.004u 3.3 21.802u 3.3 21.804u 0  26.002u 0 26.004u 3.3 26.802u 3.3 26.804u 0
+ 31.002u 0 31.004u 3.3 31.802u 3.3 31.804u 0  36.002u 0 36.004u 3.3 36.802u 3.3 36.804u 0
+ 41.002u 0 41.004u 3.3 41.802u 3.3 41.804u 0  46.002u 0 46.004u 3.3 46.802u 3.3 46.804u 0
+ 51.002u 0 51.004u 3.3 51.802u 3.3 51.804u 0  56.002u 0 56.004u 3.3 56.802u 3.3 56.804u 0
+ 61.002u 0 61.004u 3.3 61.802u 3.3 61.804u 0  66.002u 0 66.004u 3.3 66.802u 3.3 66.804u 0
+ 71.002u 0 71.004u 3.3 71.802u 3.3 71.804u 0  76.002u 0 76.004u 3.3 76.802u 3.3 76.804u 0
+ 81.002u 0 81.004u 3.3 81.802u 3.3 81.804u 0  86.002u 0 86.004u 3.3 86.802u 3.3 86.804u 0
+ 91.002u 0 91.004u 3.3 91.802u 3.3 91.804u 0  96.002u 0 96.004u 3.3 96.802u 3.3 96.804u 0
+ 101.002u 0 101.004u 3.3 101.802u 3.3 101.804u 0  106.002u 0 106.004u 3.3 106.802u 3.3 106.804u 0
+ 111.002u 0 111.004u 3.3 111.802u 3.3 111.804u 0)
vmute mute_train 0 pwl(0 0
+ 1.804u 0 1.808u 3.3 2.5u 3.3 2.504u 0  6.804u 0 6.808u 3.3 7.5u 3.3 7.504u 0
+ 11.804u 0 11.808u 3.3 12.5u 3.3 12.504u 0  16.804u 0 16.808u 3.3 17.5u 3.3 17.504u 0
+ 21.804u 0 21.808u 3.3 22.5u 3.3 22.504u 0  26.804u 0 26.808u 3.3 27.5u 3.3 27.504u 0
+ 31.804u 0 31.808u 3.3 32.5u 3.3 32.504u 0  36.804u 0 36.808u 3.3 37.5u 3.3 37.504u 0
+ 41.804u 0 41.808u 3.3 42.5u 3.3 42.504u 0  46.804u 0 46.808u 3.3 47.5u 3.3 47.504u 0
+ 51.804u 0 51.808u 3.3 52.5u 3.3 52.504u 0  56.804u 0 56.808u 3.3 57.5u 3.3 57.504u 0
+ 61.804u 0 61.808u 3.3 62.5u 3.3 62.504u 0  66.804u 0 66.808u 3.3 67.5u 3.3 67.504u 0
+ 71.804u 0 71.808u 3.3 72.5u 3.3 72.504u 0  76.804u 0 76.808u 3.3 77.5u 3.3 77.504u 0
+ 81.804u 0 81.808u 3.3 82.5u 3.3 82.504u 0  86.804u 0 86.808u 3.3 87.5u 3.3 87.504u 0
+ 91.804u 0 91.808u 3.3 92.5u 3.3 92.504u 0  96.804u 0 96.808u 3.3 97.5u 3.3 97.504u 0
+ 101.804u 0 101.808u 3.3 102.5u 3.3 102.504u 0  106.804u 0 106.808u 3.3 107.5u 3.3 107.504u 0
+ 111.804u 0 111.808u 3.3 112.5u 3.3 112.504u 0)
vmutewindow mute_window 0 pwl(0 0
+ {window_start+801n+window_error} 0 {window_start+805n+window_error} 3.3 {window_start+1.5u} 3.3 {window_start+1.504u} 0)
bmute mute 0 v = abs(time-{window_start}-1u) < 2.5u ? v(mute_window) : v(mute_train)

* int reaches 1.2 V 50 ns after the checked window closes, and lower only outside it
vint int_source 0 pwl(0 1.9
+ {window_start-4.9u} 1.9 {window_start-4.6u} 0.8 {window_start-4.3u} 1.9
+ {window_start-300n} 1.9 {window_start-200n} 1 {window_start-100n} 1.9
+ {window_start+10n} 1.9 {window_start+803n} 1.25 {window_start+853n} 1.2 {window_start+950n} 1.9
+ {window_start+1050n} 1.9 {window_start+1100n} 0.7 {window_start+1200n} 1.9)

* o leaves int from 12 ns to 1 ns ahead of the first, eleventh and last start, and by 100 mV
* ahead of the one before t_cal
voffset offset 0 pwl(0 0 0.988u 0 0.989u 100m 0.998u 100m 0.999u 0
+ 5.988u 0 5.989u {offset_first} 5.998u {offset_first} 5.999u 0
+ 55.988u 0 55.989u {offset_middle} 55.998u {offset_middle} 55.999u 0
+ 110.988u 0 110.989u {offset_last} 110.998u {offset_last} 110.999u 0)

.control
set num_threads=1
let t_cal = 2u
let half_clock = 50n

echo "case last"
tran 20n 113u
let window_measurement = 21
.include $ROOT/tb/measure/window.sp

echo "case early"
alterparam window_start=21u
alterparam window_error=-0.3n
alterparam offset_first=-40m
alterparam offset_last=25m
reset
tran 20n 113u
let window_measurement = 3
.include $ROOT/tb/measure/window.sp

* a length off the seven-digit grid of a time found late in the run
echo "case fine"
alterparam window_start=111u
alterparam window_error=0.04n
alterparam offset_first=-25m
alterparam offset_last=40m
reset
tran 20n 113u
let window_measurement = 21
.include $ROOT/tb/measure/window.sp

* the run ends before the last window opens
echo "case short"
alterparam window_start=111u
alterparam window_error=0.5n
alterparam offset_first=-25m
alterparam offset_last=40m
reset
tran 20n 110u
let window_measurement = 21
.include $ROOT/tb/measure/window.sp

echo "case no_mute"
save v(vddh) v(l_s_int) v(xtop.s_int_h) v(xtop.int) v(xtop.xsink.o)
tran 20n 113u
let window_measurement = 21
.include $ROOT/tb/measure/window.sp

echo "case no_o"
delete all
save v(vddh) v(l_s_int) v(xtop.s_int_h) v(xtop.mute_h) v(xtop.int)
tran 20n 113u
let window_measurement = 21
.include $ROOT/tb/measure/window.sp
.endc
.end
