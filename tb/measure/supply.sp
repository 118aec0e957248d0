meas tran idd_a avg i(vdd) from=30u to=40u
meas tran iddh_a avg i(vddh) from=30u to=40u
meas tran iout_a avg i(vdc) from=30u to=40u
let supply = -(idd_a + iddh_a)*1e6
let vdd_ua = -idd_a*1e6
let vddh_ua = -iddh_a*1e6
let out_ua = -iout_a*1e6
echo "vdd_ua = $&vdd_ua"
echo "vddh_ua = $&vddh_ua"
echo "delivered_ua = $&out_ua"
echo "supply_ua = $&supply"
