meas tran $err_name find v(l_err) at=1.004m
let err_cal = $err_name gt 0.9
echo "err_cal = $&err_cal"
