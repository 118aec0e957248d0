meas tran xend$case find v(x) at=215u
let err = abs(v(x) - xend$case)
meas tran tset$case when err=1m cross=last
let arm = (tset$case - 205u)*1e6
echo arm_{$case}_us = $&arm
