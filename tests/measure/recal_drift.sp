drift of the stored values between two calibrations

*@ first recal_drift_counts 5 1e-9
*@ first stored_0 100 1e-9
*@ first stored2_0 105 1e-9
*@ first stored_13 230 1e-9
*@ last recal_drift_counts 6 1e-9
*@ last stored2_13 224 1e-9
*@ pedestal recal_drift_counts 10 1e-9
*@ short recal_drift_counts fails

* stored values are 100 + 10k, the pedestal (k = 12) 800
* worst first, pedestal 24/8
vwfirst wfirst 0 pwl(0 0
+ 1005.100u 100 1005.490u 100
+ 1005.600u 110 1005.990u 110
+ 1006.100u 120 1006.490u 120
+ 1006.600u 130 1006.990u 130
+ 1007.100u 140 1007.490u 140
+ 1007.600u 150 1007.990u 150
+ 1008.100u 160 1008.490u 160
+ 1008.600u 170 1008.990u 170
+ 1009.100u 180 1009.490u 180
+ 1009.600u 190 1009.990u 190
+ 1010.100u 200 1010.490u 200
+ 1010.600u 210 1010.990u 210
+ 1011.100u 800 1011.490u 800
+ 1011.600u 230 1011.990u 230
+ 2530.100u 105 2530.490u 105
+ 2530.600u 111 2530.990u 111
+ 2531.100u 118 2531.490u 118
+ 2531.600u 131 2531.990u 131
+ 2532.100u 138 2532.490u 138
+ 2532.600u 151 2532.990u 151
+ 2533.100u 158 2533.490u 158
+ 2533.600u 171 2533.990u 171
+ 2534.100u 178 2534.490u 178
+ 2534.600u 191 2534.990u 191
+ 2535.100u 198 2535.490u 198
+ 2535.600u 211 2535.990u 211
+ 2536.100u 824 2536.490u 824
+ 2536.600u 231 2536.990u 231)
* worst last, pedestal -32/8
vwlast wlast 0 pwl(0 0
+ 1005.100u 100 1005.490u 100
+ 1005.600u 110 1005.990u 110
+ 1006.100u 120 1006.490u 120
+ 1006.600u 130 1006.990u 130
+ 1007.100u 140 1007.490u 140
+ 1007.600u 150 1007.990u 150
+ 1008.100u 160 1008.490u 160
+ 1008.600u 170 1008.990u 170
+ 1009.100u 180 1009.490u 180
+ 1009.600u 190 1009.990u 190
+ 1010.100u 200 1010.490u 200
+ 1010.600u 210 1010.990u 210
+ 1011.100u 800 1011.490u 800
+ 1011.600u 230 1011.990u 230
+ 2530.100u 102 2530.490u 102
+ 2530.600u 109 2530.990u 109
+ 2531.100u 122 2531.490u 122
+ 2531.600u 129 2531.990u 129
+ 2532.100u 142 2532.490u 142
+ 2532.600u 149 2532.990u 149
+ 2533.100u 162 2533.490u 162
+ 2533.600u 169 2533.990u 169
+ 2534.100u 182 2534.490u 182
+ 2534.600u 189 2534.990u 189
+ 2535.100u 202 2535.490u 202
+ 2535.600u 209 2535.990u 209
+ 2536.100u 768 2536.490u 768
+ 2536.600u 224 2536.990u 224)
* pedestal 80/8 is the worst
vwped wped 0 pwl(0 0
+ 1005.100u 100 1005.490u 100
+ 1005.600u 110 1005.990u 110
+ 1006.100u 120 1006.490u 120
+ 1006.600u 130 1006.990u 130
+ 1007.100u 140 1007.490u 140
+ 1007.600u 150 1007.990u 150
+ 1008.100u 160 1008.490u 160
+ 1008.600u 170 1008.990u 170
+ 1009.100u 180 1009.490u 180
+ 1009.600u 190 1009.990u 190
+ 1010.100u 200 1010.490u 200
+ 1010.600u 210 1010.990u 210
+ 1011.100u 800 1011.490u 800
+ 1011.600u 230 1011.990u 230
+ 2530.100u 101 2530.490u 101
+ 2530.600u 111 2530.990u 111
+ 2531.100u 121 2531.490u 121
+ 2531.600u 131 2531.990u 131
+ 2532.100u 141 2532.490u 141
+ 2532.600u 151 2532.990u 151
+ 2533.100u 161 2533.490u 161
+ 2533.600u 171 2533.990u 171
+ 2534.100u 181 2534.490u 181
+ 2534.600u 191 2534.990u 191
+ 2535.100u 201 2535.490u 201
+ 2535.600u 211 2535.990u 211
+ 2536.100u 880 2536.490u 880
+ 2536.600u 231 2536.990u 231)

.control
echo "case first"
tran 100n 2.54m
let word = v(wfirst)
.include $ROOT/tb/measure/recal_drift.sp

echo "case last"
let word = v(wlast)
.include $ROOT/tb/measure/recal_drift.sp

echo "case pedestal"
let word = v(wped)
.include $ROOT/tb/measure/recal_drift.sp

echo "case short"
tran 100n 2.535m
let word = v(wlast)
.include $ROOT/tb/measure/recal_drift.sp
.endc
.end
