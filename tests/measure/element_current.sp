stored weights against the dc current of elements 7 and 11

*@ rising pedestal_sum 1350 1e-9
*@ rising weight_0 32 1e-9
*@ rising weight_7 413 1e-9
*@ rising weight_11 2000 1e-9
*@ rising bleed_weight 80 1e-9
*@ rising weight_sum_lsb 317.5 1e-9
*@ rising w1_over_2w0 1.03125 1e-9
*@ rising err_na 2.00625 1e-6
*@ rising err11_na 2.5 1e-6
*@ reversed err_na 4.0125 1e-6
*@ reversed err11_na 5 1e-6
*@ no_eleven err_na 2.00625 1e-6
*@ no_eleven err11_na fails
*@ dc_missing weight_sum_lsb 317.5 1e-9
*@ dc_missing err_na fails
*@ dc_missing err11_na fails
*@ no_bleed pedestal_sum 1350 1e-9
*@ no_bleed w1_over_2w0 1.03125 1e-9
*@ no_bleed err_na 2.00625 1e-6
*@ no_bleed bleed_weight fails
*@ no_bleed weight_sum_lsb fails
*@ short weight_10 1640 1e-9
*@ short weight_11 fails
*@ short pedestal_sum fails
*@ short weight_sum_lsb fails
*@ short w1_over_2w0 fails
*@ short err_na fails
*@ short err11_na fails

* read-back word from 5 us: elements 0 to 11, the pedestal sum and the bleed, 0.5 us each
vword w 0 pwl(0 0
+ 5.10u 0 5.11u 32 5.49u 32 5.50u 0
+ 5.60u 0 5.61u 66 5.99u 66 6.00u 0
+ 6.10u 0 6.11u 127 6.49u 127 6.50u 0
+ 6.60u 0 6.61u 251 6.99u 251 7.00u 0
+ 7.10u 0 7.11u 498 7.49u 498 7.50u 0
+ 7.60u 0 7.61u 1003 7.99u 1003 8.00u 0
+ 8.10u 0 8.11u 1990 8.49u 1990 8.50u 0
+ 8.60u 0 8.61u 413 8.99u 413 9.00u 0
+ 9.10u 0 9.11u 850 9.49u 850 9.50u 0
+ 9.60u 0 9.61u 1210 9.99u 1210 10.00u 0
+ 10.10u 0 10.11u 1640 10.49u 1640 10.50u 0
+ 10.60u 0 10.61u 2000 10.99u 2000 11.00u 0
+ 11.10u 0 11.11u 1350 11.49u 1350 11.50u 0
+ 11.60u 0 11.61u 80 11.99u 80 12.00u 0)

.control
set num_threads=1
let t_read = 5u

* element 7 is 2.00625 nA under its weight, element 11 2.5 nA over
echo "case rising"
tran 50n 12.5u
let word = v(w)
let irst = 11.7n
compose dc_elements values 7 8 9 10 11
compose dc_net values 300 620 885 1200 1465
let dc_count = 5
let dc_found = 5
.include $ROOT/tb/measure/element_current.sp

echo "case reversed"
tran 50n 12.5u
let word = v(w)
let irst = 23.4n
compose dc_elements values 11 10 9 8 7
compose dc_net values 2930 2400 1800 1250 600
let dc_count = 5
let dc_found = 5
.include $ROOT/tb/measure/element_current.sp

echo "case no_eleven"
tran 50n 12.5u
let word = v(w)
let irst = 11.7n
compose dc_elements values 7 8 9 10
compose dc_net values 300 620 885 1200
let dc_count = 4
let dc_found = 4
.include $ROOT/tb/measure/element_current.sp

echo "case dc_missing"
tran 50n 12.5u
let word = v(w)
let irst = 11.7n
compose dc_elements values 7 8 9 10 11
compose dc_net values 300 620 885 1200 1465
let dc_count = 5
let dc_found = 4
.include $ROOT/tb/measure/element_current.sp

* the run ends before the bleed is read back, then before element 11
echo "case no_bleed"
tran 50n 11.7u
let word = v(w)
let irst = 11.7n
compose dc_elements values 7 8 9 10 11
compose dc_net values 300 620 885 1200 1465
let dc_count = 5
let dc_found = 5
.include $ROOT/tb/measure/element_current.sp

echo "case short"
tran 50n 10.7u
let word = v(w)
let irst = 11.7n
compose dc_elements values 7 8 9 10 11
compose dc_net values 300 620 885 1200 1465
let dc_count = 5
let dc_found = 5
.include $ROOT/tb/measure/element_current.sp
.endc
.end
