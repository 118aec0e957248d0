phase margin and gain of a two-pole loop

*@ first fc_0_khz 786.15 2
*@ first pm_bleed_deg 51.90 0.2
*@ first pm_mid_deg 65.56 0.2
*@ first pm_all_deg 57.69 0.2
*@ first pm_deg 51.90 0.2
*@ first gain_db 60.00 0.01
*@ last pm_deg 32.14 0.2
*@ last gain_db 63.52 0.01
*@ no_crossing pm_deg fails
*@ no_reference pm_deg fails
*@ no_reference gain_db fails

.param a0=1000 f2=1meg

* x follows vx_ref through T = a0/((1 + s/w1)(1 + s/w2)), first pole at 1 kHz
vref vx_ref 0 dc 0 ac 1
esum sum 0 vx_ref x 1
egain p1 0 sum 0 {a0}
r1 p1 q1 1
c1 q1 0 {1/(6.283185307*1k)}
ebuffer p2 0 q1 0 1
r2 p2 q2 1
c2 q2 0 {1/(6.283185307*f2)}
ex x 0 q2 0 1

.control
setplot const
let pm = vector(3)
let gain = vector(3)
let found = vector(3)

echo "case first"
foreach case 0 1 2
  if $case = 0
    alterparam a0=1000
    alterparam f2=1meg
  end
  if $case = 1
    alterparam a0=2000
    alterparam f2=4meg
  end
  if $case = 2
    alterparam a0=1500
    alterparam f2=2meg
  end
  reset
  ac dec 50 10 1g
.include $ROOT/tb/measure/loop_gain.sp
end
.include $ROOT/tb/measure/margins.sp

echo "case last"
foreach case 0 1 2
  if $case = 0
    alterparam a0=2000
    alterparam f2=4meg
  end
  if $case = 1
    alterparam a0=1500
    alterparam f2=2meg
  end
  if $case = 2
    alterparam a0=3000
    alterparam f2=1meg
  end
  reset
  ac dec 50 10 1g
.include $ROOT/tb/measure/loop_gain.sp
end
.include $ROOT/tb/measure/margins.sp

* a loop gain below 0 dB never crosses
echo "case no_crossing"
foreach case 0 1 2
  if $case = 1
    alterparam a0=0.5
  else
    alterparam a0=1000
  end
  reset
  ac dec 50 10 1g
.include $ROOT/tb/measure/loop_gain.sp
end
.include $ROOT/tb/measure/margins.sp

echo "case no_reference"
alterparam a0=1000
reset
save x
foreach case 0 1 2
  ac dec 50 10 1g
.include $ROOT/tb/measure/loop_gain.sp
end
.include $ROOT/tb/measure/margins.sp
.endc
.end
