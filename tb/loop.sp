elmis regulated cascode loop

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* bias from the 1 uA reference
iref vdd ibias dc 1u
rref vdd ibias 1g
cref vdd ibias 1p
xbias ibias ng vx_ref_bias vr vt vcg ibp_amp ibn_cmp 0 vdd vddh 0 elmis_bias
xcomp ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop opened for ac in series with the reference
vprobe vx_ref vx_ref_bias dc 0 ac 1

* output path
xdac x ng sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd 0 elmis_dac
xsink x out vr vx_ref ibp_amp s_elec_h s_int_h s_dump_h mute_h vddh 0 elmis_sink
vout out 0 1.65

* element selects
vsel0 seld0 0 0
vsel1 seld1 0 0
vsel2 seld2 0 0
vsel3 seld3 0 0
vsel4 seld4 0 0
vsel5 seld5 0 0
vsel6 seld6 0 0
vsel7 seld7 0 0
vsel8 seld8 0 0
vsel9 seld9 0 0
vsel10 seld10 0 0
vsel11 seld11 0 0
rsel0 seld0 sel0 50
rsel1 seld1 sel1 50
rsel2 seld2 sel2 50
rsel3 seld3 sel3 50
rsel4 seld4 sel4 50
rsel5 seld5 sel5 50
rsel6 seld6 sel6 50
rsel7 seld7 sel7 50
rsel8 seld8 sel8 50
rsel9 seld9 sel9 50
rsel10 seld10 sel10 50
rsel11 seld11 sel11 50

* steering, o on vddh
* mute is held for 200 us in the arm transient
vdump dumpd 0 {vddh}
vint intd 0 0
velec elecd 0 0
vmute muted 0 dc 0 pulse(0 {vddh} 5u 1n 1n 200u 1)
rdump dumpd s_dump_h 50
rint intd s_int_h 50
relec elecd s_elec_h 50
rmute muted mute_h 50

.control
set num_threads=1
save x vx_ref vdd
op
let vdd_level = v(vdd)
set vdd_on = "$&vdd_level"

setplot const
let pm = vector(3)
let gain = vector(3)
let found = vector(3)
let xmin = 1e9
let xmax = -1e9
let x_tries = 0
let x_found = 0

* loop gain with the bleed alone, at code 128 (elements 11, 5, 4) and with all on
foreach case 0 1 2
  if $case = 1
    alter vsel11 dc = $vdd_on
    alter vsel5 dc = $vdd_on
    alter vsel4 dc = $vdd_on
  end
  if $case = 2
    foreach k 0 1 2 3 6 7 8 9 10
      alter vsel$k dc = $vdd_on
    end
  end
  ac dec 50 10 1g
.include $ROOT/tb/measure/loop_gain.sp
end
.include $ROOT/tb/measure/margins.sp

* x with all elements on
op
let x_mv = v(x)*1000
.include $ROOT/tb/measure/x_track.sp
echo x_all_mv = $&x_mv

* x with the bleed alone
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  alter vsel$k dc = 0
end
op
let x_mv = v(x)*1000
.include $ROOT/tb/measure/x_track.sp
echo x_bleed_mv = $&x_mv

* x with each element alone
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  alter vsel$k dc = $vdd_on
  op
  let x_mv = v(x)*1000
.include $ROOT/tb/measure/x_track.sp
  echo x_{$k}_mv = $&x_mv
  alter vsel$k dc = 0
end
.include $ROOT/tb/measure/x_spread.sp

* arm settling after a 200 us mute, bleed alone and element 11
save x vdd
foreach case 0 11
  if $case = 11
    alter vsel11 dc = $vdd_on
  end
  tran 20n 215u
.include $ROOT/tb/measure/settling.sp
end
.endc

.end
