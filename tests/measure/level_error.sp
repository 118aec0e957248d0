levels of the 16 codes and their worst error

*@ first level_1 1.3 1e-6
*@ first level_128 127.8 1e-6
*@ first level_255 255.1 1e-6
*@ first level_err_lsb 0.3 1e-6
*@ last level_1 1.1 1e-6
*@ last level_err_lsb 0.35 1e-6
*@ short level_err_lsb fails
*@ no_current level_err_lsb fails

.param error_first=0.3 error_mid=-0.2 error_last=0.1

* one lsb is 23.4 nA, drawn from the 1.65 V node
vdc node 0 1.65
ilevel node 0 pwl(0 0
+ 1030u 0 1030.01u {(1+error_first)*23.4n} 1040u {(1+error_first)*23.4n} 1040.01u 0
+ 1052u 0 1052.01u {(12)*23.4n} 1062u {(12)*23.4n} 1062.01u 0
+ 1074u 0 1074.01u {(13)*23.4n} 1084u {(13)*23.4n} 1084.01u 0
+ 1096u 0 1096.01u {(22)*23.4n} 1106u {(22)*23.4n} 1106.01u 0
+ 1118u 0 1118.01u {(23)*23.4n} 1128u {(23)*23.4n} 1128.01u 0
+ 1140u 0 1140.01u {(39)*23.4n} 1150u {(39)*23.4n} 1150.01u 0
+ 1162u 0 1162.01u {(40)*23.4n} 1172u {(40)*23.4n} 1172.01u 0
+ 1184u 0 1184.01u {(69)*23.4n} 1194u {(69)*23.4n} 1194.01u 0
+ 1206u 0 1206.01u {(70)*23.4n} 1216u {(70)*23.4n} 1216.01u 0
+ 1228u 0 1228.01u {(120)*23.4n} 1238u {(120)*23.4n} 1238.01u 0
+ 1250u 0 1250.01u {(121)*23.4n} 1260u {(121)*23.4n} 1260.01u 0
+ 1272u 0 1272.01u {(128+error_mid)*23.4n} 1282u {(128+error_mid)*23.4n} 1282.01u 0
+ 1294u 0 1294.01u {(190)*23.4n} 1304u {(190)*23.4n} 1304.01u 0
+ 1316u 0 1316.01u {(191)*23.4n} 1326u {(191)*23.4n} 1326.01u 0
+ 1338u 0 1338.01u {(254)*23.4n} 1348u {(254)*23.4n} 1348.01u 0
+ 1360u 0 1360.01u {(255+error_last)*23.4n} 1370u {(255+error_last)*23.4n} 1370.01u 0)

.control
echo "case first"
tran 100n 1.37m
let lsb = 2*11.7e-9
.include $ROOT/tb/measure/level_error.sp

echo "case last"
alterparam error_first=0.1
alterparam error_mid=0.2
alterparam error_last=-0.35
reset
tran 100n 1.37m
let lsb = 2*11.7e-9
.include $ROOT/tb/measure/level_error.sp

echo "case short"
tran 100n 1.36m
let lsb = 2*11.7e-9
.include $ROOT/tb/measure/level_error.sp

echo "case no_current"
save v(node)
tran 100n 1.37m
let lsb = 2*11.7e-9
.include $ROOT/tb/measure/level_error.sp
.endc
.end
