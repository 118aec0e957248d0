loop gain by double injection on a loaded loop with two forward paths

*@ first fc_loop0_khz 244.19 0.2
*@ first pm_loop0_deg 48.02 0.05
*@ first fc_loop1_khz 368.36 0.2
*@ first pm_loop1_deg 55.79 0.05
*@ first pm_loop2_deg 53.54 0.05
*@ first pm_deg 48.02 0.05
*@ first gain_db 48.943 0.005
*@ last pm_loop1_deg 55.79 0.05
*@ last pm_deg 48.02 0.05
*@ last gain_db 48.943 0.005
*@ part pm_deg 48.02 0.05
*@ part gain_db 52.041 0.005
*@ no_crossing pm_loop1_deg fails
*@ no_crossing pm_deg fails
*@ no_input pm_deg fails
*@ no_input gain_db fails
*@ one_run pm_loop0_deg fails
*@ one_run pm_deg fails

.param a0=1000 f2=2meg f3=1meg

* error amplifier, with the reference direct and the fed-back signal through one more pole
vref ref 0 dc 0
einput p3 0 xs 0 1
r3 p3 xm 1
c3 xm 0 {1/(6.283185307*f3)}
esum sum 0 ref xm 1
egain p1 0 sum 0 {a0}
r1 p1 q1 1
c1 q1 0 {1/(6.283185307*1k)}
ebuffer p2 0 q1 0 1
r2 p2 q2 1
c2 q2 0 {1/(6.283185307*f2)}

* driver of 10 kOhm into a 20 kOhm, 2 pF load
edrive d 0 q2 0 1
rdrive d x 10k
rload x 0 20k
cload x 0 2p

* break, then the amplifier's input load of 10 kOhm and 5 pF
vinj xs x dc 0 ac 1
iinj 0 x dc 0 ac 0
rin xs 0 10k
cin xs 0 5p

* T = a0 (1 + s/w1)^-1 (1 + s/w2)^-1 (1 + s/w3)^-1 Z/(10k + Z), Z = 20k || 2p || 10k || 5p.
* The checked margins were solved from it, and H/(1 - H) from vref misses them by 2 to 5 deg

.control
setplot const
let pm = vector(3)
let gain = vector(3)
let found = vector(3)

echo "case first"
foreach case 0 1 2
  if $case = 0
    alterparam a0=700
    alterparam f2=1meg
    alterparam f3=0.5meg
  end
  if $case = 1
    alterparam a0=1000
    alterparam f2=2meg
    alterparam f3=1meg
  end
  if $case = 2
    alterparam a0=1500
    alterparam f2=2meg
    alterparam f3=2meg
  end
  set label = loop$case
  reset
  ac dec 50 10 1g
  set vrun = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 10 1g
  alter vinj acmag = 1
  alter iinj acmag = 0
.include $ROOT/tb/measure/loop_gain.sp
end
.include $ROOT/tb/measure/margins.sp

echo "case last"
foreach case 0 1 2
  if $case = 0
    alterparam a0=1500
    alterparam f2=2meg
    alterparam f3=2meg
  end
  if $case = 1
    alterparam a0=1000
    alterparam f2=2meg
    alterparam f3=1meg
  end
  if $case = 2
    alterparam a0=700
    alterparam f2=1meg
    alterparam f3=0.5meg
  end
  set label = loop$case
  reset
  ac dec 50 10 1g
  set vrun = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 10 1g
  alter vinj acmag = 1
  alter iinj acmag = 0
.include $ROOT/tb/measure/loop_gain.sp
end
.include $ROOT/tb/measure/margins.sp

* gain sized for the first two cases leaves the third out of gain_db
echo "case part"
setplot const
let gain = vector(2)
foreach case 0 1 2
  if $case = 0
    alterparam a0=1500
    alterparam f2=2meg
    alterparam f3=2meg
  end
  if $case = 1
    alterparam a0=1000
    alterparam f2=2meg
    alterparam f3=1meg
  end
  if $case = 2
    alterparam a0=700
    alterparam f2=1meg
    alterparam f3=0.5meg
  end
  set label = loop$case
  reset
  ac dec 50 10 1g
  set vrun = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 10 1g
  alter vinj acmag = 1
  alter iinj acmag = 0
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
  set label = loop$case
  reset
  ac dec 50 10 1g
  set vrun = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 10 1g
  alter vinj acmag = 1
  alter iinj acmag = 0
.include $ROOT/tb/measure/loop_gain.sp
end
.include $ROOT/tb/measure/margins.sp

echo "case no_input"
alterparam a0=1000
reset
save v(x)
foreach case 0 1 2
  set label = loop$case
  ac dec 50 10 1g
  set vrun = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 10 1g
  alter vinj acmag = 1
  alter iinj acmag = 0
.include $ROOT/tb/measure/loop_gain.sp
end
.include $ROOT/tb/measure/margins.sp

* the voltage run alone, read as if it were both
echo "case one_run"
save all
foreach case 0 1 2
  set label = loop$case
  ac dec 50 10 1g
  set vrun = $curplot
.include $ROOT/tb/measure/loop_gain.sp
end
.include $ROOT/tb/measure/margins.sp
.endc
.end
