let iout = -i(vout)*1e6
echo iout_ua = $&iout
