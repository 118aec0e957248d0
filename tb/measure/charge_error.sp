meas tran idc_a avg i(vdc) from=45u to=58u

* a run that ends inside the window would integrate part of the pulse
if 195u <= vecmax(time)
  meas tran qel_c integ i(vsense) from=79u to=195u
end

* sunk current and charge count positive, since the sink draws both out of the bench nodes.
* A sourced level or pulse leaves q_err_lsb without a number
let idc = -idc_a
let q_sunk = -qel_c
let cathodic = (idc gt 0)*(q_sunk gt 0)
let qerr = abs(q_sunk - idc*width)/(lsb*width)/cathodic
let idc_ua = idc*1e6
let q_pc = q_sunk*1e12
echo "idc_ua = $&idc_ua"
echo "charge_pc = $&q_pc"
echo "q_err_lsb = $&qerr"
