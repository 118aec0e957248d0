raw counts at each end of a measurement

*@ all count_0 -43 1e-9
*@ all count_1 -36 1e-9
*@ all count_20 97 1e-9
*@ all count_21 104 1e-9
*@ short count_20 97 1e-9
*@ short count_21 fails

* a rise at 2 us comes before the window and must be ignored
vrst l_s_rst 0 pulse(0 1.8 2u 10n 10n 3u 10u)

* 7n - 50 from 100 ns to 300 ns after rise n, -1 at the rise itself
vw w 0 pwl(0 -1
+ 12.095u -1 12.105u -43 12.305u -43 12.315u -1
+ 22.095u -1 22.105u -36 22.305u -36 22.315u -1
+ 32.095u -1 32.105u -29 32.305u -29 32.315u -1
+ 42.095u -1 42.105u -22 42.305u -22 42.315u -1
+ 52.095u -1 52.105u -15 52.305u -15 52.315u -1
+ 62.095u -1 62.105u -8 62.305u -8 62.315u -1
+ 72.095u -1 72.105u -1 72.305u -1 72.315u -1
+ 82.095u -1 82.105u 6 82.305u 6 82.315u -1
+ 92.095u -1 92.105u 13 92.305u 13 92.315u -1
+ 102.095u -1 102.105u 20 102.305u 20 102.315u -1
+ 112.095u -1 112.105u 27 112.305u 27 112.315u -1
+ 122.095u -1 122.105u 34 122.305u 34 122.315u -1
+ 132.095u -1 132.105u 41 132.305u 41 132.315u -1
+ 142.095u -1 142.105u 48 142.305u 48 142.315u -1
+ 152.095u -1 152.105u 55 152.305u 55 152.315u -1
+ 162.095u -1 162.105u 62 162.305u 62 162.315u -1
+ 172.095u -1 172.105u 69 172.305u 69 172.315u -1
+ 182.095u -1 182.105u 76 182.305u 76 182.315u -1
+ 192.095u -1 192.105u 83 192.305u 83 192.315u -1
+ 202.095u -1 202.105u 90 202.305u 90 202.315u -1
+ 212.095u -1 212.105u 97 212.305u 97 212.315u -1
+ 222.095u -1 222.105u 104 222.305u 104 222.315u -1)

.control
echo "case all"
tran 50n 230u
let word = v(w)
.include $ROOT/tb/measure/counts.sp

echo "case short"
tran 50n 220u
let word = v(w)
.include $ROOT/tb/measure/counts.sp
.endc
.end
