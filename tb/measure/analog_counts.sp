* count of every measurement from the analog crossing time, in half clocks from the window start
* (the rise of l_s_int) to the rise of cmp: 0 is the discarded pedestal, 1 to 8 the pedestals,
* 9 the 16-clock pedestal and 10 + k element k
let analog_counts = vector(22)
let count_ok = 0*vector(22)
let counts_found = 0
let n = 0
repeat 22
  unlet t_start t_cross value
  let edge = n + 1
  meas tran t_start when v(l_s_int)=0.9 rise=$&edge from=$&t_cal
  meas tran t_cross when v(cmp)=0.9 rise=1 from=$&t_start
  let value = (t_cross - t_start)/half_clock
  let analog_counts[n] = value
  let count_ok[n] = 1 + 0*value
  let counts_found = counts_found + 1 + 0*value
  echo "analog_count_$&n = $&value"
  let n = n + 1
end
let pedestal_average = mean(analog_counts[1,8])
