meas tran idc_a avg i(vdc) from=45u to=58u

* a run that ends inside the window would integrate part of the pulse
if 195u <= vecmax(time)
  meas tran qel_c integ i(vsense) from=79u to=195u
end
let idc = -idc_a
let qerr = abs(abs(qel_c) - idc*width)/(lsb*width)
let idc_ua = idc*1e6
let q_pc = abs(qel_c)*1e12
echo "idc_ua = $&idc_ua"
echo "charge_pc = $&q_pc"
echo "q_err_lsb = $&qerr"
