* dc current of an element through the sink, from vddh at the end of its arm,
* against the arm of the last 8-clock pedestal (measurement 8)
meas tran t_ped when v(l_s_rst)=0.9 fall=9 from=2.5u
let t_from = t_ped - 1.1u
let t_to = t_ped - 0.1u
meas tran i_ped avg i(vddh) from=$&t_from to=$&t_to
let ped_read = 1.005m + 12*0.5u + 0.4u
meas tran ped_sum find word at=$&ped_read
echo "pedestal_sum = $&ped_sum"

* clear each pass, because a failed measure keeps the value of the pass before
compose elements values 0 1 7 11
let e = 0
repeat 4
  unlet t_arm t_from t_to i_arm i_dc t_read weight i_meas difference
  let k = elements[e]
  let edge = k + 11
  meas tran t_arm when v(l_s_rst)=0.9 fall=$&edge from=2.5u
  let t_from = t_arm - 1.1u
  let t_to = t_arm - 0.1u
  meas tran i_arm avg i(vddh) from=$&t_from to=$&t_to
  let i_dc = (i_ped - i_arm)*1e9
  let t_read = 1.005m + k*0.5u + 0.4u
  meas tran weight find word at=$&t_read
  let i_meas = weight*count_na
  let difference = abs(i_meas - i_dc)
  let k_int = k
  echo "dc_na_$&k_int = $&i_dc"
  echo "measured_na_$&k_int = $&i_meas"
  echo "weight_$&k_int = $&weight"
  if k = 0
    let w0 = weight
  end
  if k = 1
    let w1 = weight
  end
  if k = 7
    let err7 = difference
  end
  if k = 11
    let err11 = difference
  end
  let e = e + 1
end
let ratio = w1/(2*w0)
echo "w1_over_2w0 = $&ratio"
echo "err11_na = $&err11"
echo "err_na = $&err7"
