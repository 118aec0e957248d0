* a run that ends inside the window would integrate part of the pulse
if 1.50m <= vecmax(time)
  meas tran qpulse integ i(vsense) from=1.389m to=1.50m
end
let stim_level = abs(qpulse)/(100u*lsb)
let stim_err = abs(stim_level - 128)
echo "stim_level_lsb = $&stim_level"
echo "stim_err_lsb = $&stim_err"
