* each weight from analog counts against 16 times its dc current over the restore current
let gain_largest = 0
let e = 0
repeat $&dc_count
  let k = dc_elements[e]
  if k >= 8
    unlet gain_pct
    let weight_analog = analog_counts[10 + k] - pedestal_average
    let gain_pct = (weight_analog/(16*dc_net[e]*1e-9/irst) - 1)*100/count_ok[10 + k]
    echo "gain_pct_$&k = $&gain_pct"
    let gain_largest = max(gain_largest, abs(gain_pct))
  end
  let e = e + 1
end
let gain_err_pct = gain_largest/(counts_found eq 22)/(dc_found eq dc_count)
echo "gain_err_pct = $&gain_err_pct"
