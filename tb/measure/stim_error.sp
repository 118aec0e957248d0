* a run that ends inside the window would integrate part of the pulse
if 1.50m <= vecmax(time)
  meas tran qpulse integ i(vsense) from=1.389m to=1.50m
end

* sunk charge counts positive, and a sourced pulse leaves stim_err_lsb without a number
let stim_level = -qpulse/(100u*lsb)
let stim_err = abs(stim_level - 128)/(stim_level gt 0)
echo "stim_level_lsb = $&stim_level"
echo "stim_err_lsb = $&stim_err"
