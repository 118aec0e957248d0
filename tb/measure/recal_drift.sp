* the pedestal is read as a sum of eight, so its drift is divided by eight
let k = 0
let drift = 0
repeat 14
  unlet t_read stored1 stored2 diff larger
  let t_read = 1.005m + k*0.5u + 0.4u
  meas tran stored1 find word at=$&t_read
  let t_read = 2.53m + k*0.5u + 0.4u
  meas tran stored2 find word at=$&t_read
  let diff = abs(stored2 - stored1)
  if k = 12
    let diff = diff/8
  end
  echo "stored_$&k = $&stored1"
  echo "stored2_$&k = $&stored2"

  * replace rather than update, so a failed read leaves the drift undefined
  let larger = max(drift, diff)
  unlet drift
  let drift = larger
  let k = k + 1
end
echo "recal_drift_counts = $&drift"
