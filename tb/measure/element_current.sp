* one count is a half clock of the restore current, irst/16 of element current
let count_na = irst*1e9/16
let ped_read = t_read + 12*0.5u + 0.4u
meas tran ped_sum find word at=$&ped_read
echo "pedestal_sum = $&ped_sum"

* stored weights of every element and the bleed, and their sum against full scale
let weights = vector(12)
let weights_found = 0
let weights_total = 0
let k = 0
repeat 12
  unlet weight
  let t_w = t_read + k*0.5u + 0.4u
  meas tran weight find word at=$&t_w
  let weights[k] = weight
  let weights_total = weights_total + weight
  let weights_found = weights_found + 1 + 0*weight
  echo "weight_$&k = $&weight"
  let k = k + 1
end
unlet bleed_weight
let t_w = t_read + 13*0.5u + 0.4u
meas tran bleed_weight find word at=$&t_w
echo "bleed_weight = $&bleed_weight"

* the search reaches full scale only while the weights and the bleed add up to 255 LSB or more
let weight_sum_lsb = (weights_total + bleed_weight)/32/(weights_found eq 12)
echo "weight_sum_lsb = $&weight_sum_lsb"
let ratio = weights[1]/(2*weights[0])/(weights_found eq 12)
echo "w1_over_2w0 = $&ratio"

* elements 7 and 11 against their dc currents into out
unlet err_na err11_na err7_raw err11_raw
let e = 0
repeat $&dc_count
  let k = dc_elements[e]
  if k = 7
    let err7_raw = abs(weights[7]*count_na - dc_net[e])
  end
  if k = 11
    let err11_raw = abs(weights[11]*count_na - dc_net[e])
  end
  let e = e + 1
end
let err_na = err7_raw/(weights_found eq 12)/(dc_found eq dc_count)
let err11_na = err11_raw/(weights_found eq 12)/(dc_found eq dc_count)
echo "err11_na = $&err11_na"
echo "err_na = $&err_na"
