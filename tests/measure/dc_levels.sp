dc levels of the bleed and of each element in turn

*@ rising dc_bleed_na 30 1e-6
*@ rising dc_na_7 90 1e-6
*@ rising dc_na_8 185 1e-6
*@ rising dc_na_9 370 1e-6
*@ rising dc_na_10 745 1e-6
*@ rising dc_na_11 1490 1e-6
*@ moved dc_bleed_na 30 1e-6
*@ moved dc_na_11 90 1e-6
*@ moved dc_na_2 185 1e-6
*@ short dc_na_10 745 1e-6
*@ short dc_na_11 fails
*@ cut dc_na_11 fails
*@ no_current dc_bleed_na fails
*@ no_current dc_na_7 fails

.param t_first=1u slot=10u

* 30 nA of bleed, then 90, 185, 370, 745 and 1490 nA more in turn, each held from 4 us to
* 1 us before the end of its slot, with 50 nA more before and 20 nA less after
vout node 0 1.65
ilevel node 0 pwl(0 0
+ {t_first} 0 {t_first+10p} 30n
+ {t_first+slot} 30n {t_first+slot+10p} 120n
+ {t_first+2*slot} 120n {t_first+2*slot+10p} 215n
+ {t_first+3*slot} 215n {t_first+3*slot+10p} 400n
+ {t_first+4*slot} 400n {t_first+4*slot+10p} 775n
+ {t_first+5*slot} 775n {t_first+5*slot+10p} 1520n
+ {t_first+6*slot} 1520n {t_first+6*slot+10p} 0)
iearly node 0 pulse(0 50n {t_first} 10p 10p {slot-4.05u} {slot})
ilate node 0 pulse(0 -20n {t_first+slot-0.95u} 10p 10p 0.9u {slot})

.control
set num_threads=1

echo "case rising"
tran 20n 62u
compose dc_elements values 7 8 9 10 11
let t_dc = 1u
let dc_slot = 10u
.include $ROOT/tb/measure/dc_levels.sp

echo "case moved"
alterparam t_first=3u
alterparam slot=12u
reset
tran 20n 76u
compose dc_elements values 11 2
let t_dc = 3u
let dc_slot = 12u
.include $ROOT/tb/measure/dc_levels.sp

* the run ends inside the last element's 3 us, then before its slot
echo "case short"
alterparam t_first=1u
alterparam slot=10u
reset
tran 20n 58.5u
compose dc_elements values 7 8 9 10 11
let t_dc = 1u
let dc_slot = 10u
.include $ROOT/tb/measure/dc_levels.sp

echo "case cut"
tran 20n 50u
compose dc_elements values 7 8 9 10 11
let t_dc = 1u
let dc_slot = 10u
.include $ROOT/tb/measure/dc_levels.sp

echo "case no_current"
save v(node)
tran 20n 62u
compose dc_elements values 7 8 9 10 11
let t_dc = 1u
let dc_slot = 10u
.include $ROOT/tb/measure/dc_levels.sp
.endc
.end
