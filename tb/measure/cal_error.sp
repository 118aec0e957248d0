let t_err = t_read - 1u
meas tran $err_name find v(l_err) at=$&t_err
let err_cal = $err_name gt 0.9
echo "err_cal = $&err_cal"
