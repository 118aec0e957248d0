read-back word decode

*@ codes word_a 5 1e-9
*@ codes word_b -1 1e-9
*@ codes word_c -8192 1e-9
*@ codes word_d 8191 1e-9
*@ codes word_e 1234 1e-9
*@ codes word_f -1234 1e-9
*@ no_bit word_a fails
*@ no_supply word_a fails

* 5, -1, -8192, 8191, 1234 and -1234, one microsecond each
vvdd vdd 0 1.8
vrd0 l_rd0 0 pwl(0.01u 1.8 0.99u 1.8 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 0 4.99u 0 5.01u 0 5.99u 0)
vrd1 l_rd1 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 1.8 4.99u 1.8 5.01u 1.8 5.99u 1.8)
vrd2 l_rd2 0 pwl(0.01u 1.8 0.99u 1.8 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 0 4.99u 0 5.01u 1.8 5.99u 1.8)
vrd3 l_rd3 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 0 4.99u 0 5.01u 1.8 5.99u 1.8)
vrd4 l_rd4 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 1.8 4.99u 1.8 5.01u 0 5.99u 0)
vrd5 l_rd5 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 0 4.99u 0 5.01u 1.8 5.99u 1.8)
vrd6 l_rd6 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 1.8 4.99u 1.8 5.01u 0 5.99u 0)
vrd7 l_rd7 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 1.8 4.99u 1.8 5.01u 0 5.99u 0)
vrd8 l_rd8 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 0 4.99u 0 5.01u 1.8 5.99u 1.8)
vrd9 l_rd9 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 0 4.99u 0 5.01u 1.8 5.99u 1.8)
vrd10 l_rd10 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 1.8 4.99u 1.8 5.01u 0 5.99u 0)
vrd11 l_rd11 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 0 4.99u 0 5.01u 1.8 5.99u 1.8)
vrd12 l_rd12 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 0 2.99u 0 3.01u 1.8 3.99u 1.8 4.01u 0 4.99u 0 5.01u 1.8 5.99u 1.8)
vrd13 l_rd13 0 pwl(0.01u 0 0.99u 0 1.01u 1.8 1.99u 1.8 2.01u 1.8 2.99u 1.8 3.01u 0 3.99u 0 4.01u 0 4.99u 0 5.01u 1.8 5.99u 1.8)

.control
echo "case codes"
tran 10n 6u
.include $ROOT/tb/measure/word.sp
meas tran sample_a find word at=0.5u
meas tran sample_b find word at=1.5u
meas tran sample_c find word at=2.5u
meas tran sample_d find word at=3.5u
meas tran sample_e find word at=4.5u
meas tran sample_f find word at=5.5u
echo "word_a = $&sample_a"
echo "word_b = $&sample_b"
echo "word_c = $&sample_c"
echo "word_d = $&sample_d"
echo "word_e = $&sample_e"
echo "word_f = $&sample_f"

echo "case no_bit"
save v(vdd) v(l_rd13) v(l_rd12) v(l_rd11) v(l_rd10) v(l_rd9) v(l_rd8) v(l_rd6) v(l_rd5) v(l_rd4) v(l_rd3) v(l_rd2) v(l_rd1) v(l_rd0)
tran 10n 6u
.include $ROOT/tb/measure/word.sp
meas tran sample_a find word at=0.5u
echo "word_a = $&sample_a"

echo "case no_supply"
delete all
save v(l_rd13) v(l_rd12) v(l_rd11) v(l_rd10) v(l_rd9) v(l_rd8) v(l_rd7) v(l_rd6) v(l_rd5) v(l_rd4) v(l_rd3) v(l_rd2) v(l_rd1) v(l_rd0)
tran 10n 6u
.include $ROOT/tb/measure/word.sp
meas tran sample_a find word at=0.5u
echo "word_a = $&sample_a"
.endc
.end
