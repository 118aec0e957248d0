meas tran t_busy_end when v(l_busy)=0.9 fall=1 from=$&t_cal_settled
let cal_time_us = (t_busy_end - t_cal)*1e6
echo "cal_time_us = $&cal_time_us"
