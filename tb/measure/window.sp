* window of one measurement, between the rises of s_int_h and mute_h through half of vddh
let vddh_half = 0.5*v(vddh)[0]
let edge = window_measurement + 1
unlet t_open t_close int_low window_length
meas tran t_open when v(xtop.s_int_h)=$&vddh_half rise=$&edge from=$&t_cal
meas tran t_close when v(xtop.mute_h)=$&vddh_half rise=$&edge from=$&t_cal
* the length comes from one trig-targ measure, because each time found by when keeps seven
* digits, which late in a calibration is 0.1 ns
meas tran window_length trig v(xtop.s_int_h) val=$&vddh_half rise=$&edge td=$&t_cal targ v(xtop.mute_h) val=$&vddh_half rise=$&edge td=$&t_cal
let window_err_ns = (window_length - 8*2*half_clock)*1e9
echo "window_err_ns = $&window_err_ns"
let t_to = t_close + 0.1u
meas tran int_low min v(xtop.int) from=$&t_open to=$&t_to
let int_min_v = int_low + 0*t_close
echo "int_min_v = $&int_min_v"

* o against int as each window starts, the largest of every measurement with its sign, read
* 5 ns ahead of the rise of l_s_int because a time passed through $& keeps six digits only
let o_start = vector(22)
let starts_found = 0
let n = 0
repeat 22
  unlet t_start t_before o_at int_at
  let edge = n + 1
  meas tran t_start when v(l_s_int)=0.9 rise=$&edge from=$&t_cal
  let t_before = t_start - 5n
  meas tran o_at find v(xtop.xsink.o) at=$&t_before
  meas tran int_at find v(xtop.int) at=$&t_before
  let o_start[n] = (o_at - int_at)*1000
  let starts_found = starts_found + 1 + 0*o_at + 0*int_at
  let n = n + 1
end
let o_high = vecmax(o_start)
let o_low = vecmin(o_start)
if abs(o_low) > abs(o_high)
  let o_minus_int_mv = o_low/(starts_found eq 22)
else
  let o_minus_int_mv = o_high/(starts_found eq 22)
end
echo "o_minus_int_mv = $&o_minus_int_mv"
