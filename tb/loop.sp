elmis regulated cascode loop

.include $ROOT/spice/elmis_bias.spice
.include $ROOT/spice/elmis_dac.spice
.include $ROOT/spice/elmis_sink.spice
.include $ROOT/spice/elmis_integ.spice
.include $ROOT/spice/elmis_comp.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* bench references
iref vdd ibias dc 1u
rref vdd ibias 1g
cref vdd ibias 1p
irst 0 irst 11.7n
rrst irst 0 10t
crst irst 0 2p

* blocks as in elmis_top, with the loop opened between x and the sense port xs
xbias ibias ng vx_ref vr vrr vt ibp_amp ibn_cmp ref_en_h vdd vddh 0 elmis_bias
xdac x ng sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd 0 elmis_dac
xsink x xs out int vrr vx_ref ibp_amp s_elec_h s_int_h s_dump_h mute_h pd_h vddh 0 elmis_sink
xinteg irst int vr vdd s_rst_h vddh 0 elmis_integ
xcomp int vt ibn_cmp pd_h cmp vdd vddh 0 elmis_comp
ccmp cmp 0 2f

* vinj drives the voltage run and iinj the current run
vinj xs x dc 0 ac 1
iinj 0 x dc 0 ac 0

* wire estimates of elmis_top
cwx x 0 4f
cwint int 0 6f
cwvr vr 0 5f
cwvt vt 0 3f
cwng ng 0 10f

* electrode
re out e2 10k
ce e2 ecm 1n
rep e2 ecm 10meg
vecm ecm 0 1.65

* out and int have no dc path that can carry the sink current, so each is held for the
* operating point through an inductor that is open at every frequency of the ac runs.
* int sits at 1.4 V, mid-way down a window, and the margin moves by under 1.5 deg
* between 0.9 and 1.93 V
lout out outhold 1t
vouthold outhold 0 1.65
lint int inthold 1t
vinthold inthold 0 1.4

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

* steering, o on vddh outside the ac runs
* mute is held for 200 us in the arm transient. The reset stays open throughout, since
* closed it would tie vr to the int hold
vdump dumpd 0 {vddh}
vsint sintd 0 0
velec elecd 0 0
vmute muted 0 dc 0 pulse(0 {vddh} 5u 1n 1n 200u 1)
vreset resetd 0 0
vrefen refend 0 0
vpd pdd 0 {vddh}
rdump dumpd s_dump_h 50
rsint sintd s_int_h 50
relec elecd s_elec_h 50
rmute muted mute_h 50
rreset resetd s_rst_h 50
rrefen refend ref_en_h 50
rpd pdd pd_h 50

.control
set num_threads=1
save x xs vinj#branch vdd vddh
op
let vdd_level = v(vdd)
set vdd_on = "$&vdd_level"
let vddh_level = v(vddh)
set vddh_on = "$&vddh_level"

setplot const
let pm = vector(6)
let found = vector(6)
* gain_db covers the electrode cases only. During a window int has no dc path, so with o
* on int the loop gain falls below about 2 kHz (8 dB at 10 Hz), far slower than the window
let gain = vector(3)
let xmin = 1e9
let xmax = -1e9
let x_tries = 0
let x_found = 0

* o on the electrode, then on int with the comparator and vt on as in calibration
foreach steer 0 1
  if $steer = 0
    set where = elec
    alter vdump dc = 0
    alter velec dc = $vddh_on
  else
    set where = int
    alter velec dc = 0
    alter vsint dc = $vddh_on
    alter vrefen dc = $vddh_on
    alter vpd dc = 0
  end

* bleed alone, code 128 (elements 11, 5 and 4), all elements on
  foreach code 0 1 2
    if $code = 0
      set level = bleed
      foreach k 0 1 2 3 4 5 6 7 8 9 10 11
        alter vsel$k dc = 0
      end
    end
    if $code = 1
      set level = mid
      foreach k 11 5 4
        alter vsel$k dc = $vdd_on
      end
    end
    if $code = 2
      set level = all
      foreach k 0 1 2 3 6 7 8 9 10
        alter vsel$k dc = $vdd_on
      end
    end
    let index = 3*$steer + $code
    set case = "$&index"
    set label = {$where}_{$level}

    ac dec 50 10 1g
    set vrun = $curplot
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 50 10 1g
    alter vinj acmag = 1
    alter iinj acmag = 0
.include $ROOT/tb/measure/loop_gain.sp
  end
end
.include $ROOT/tb/measure/margins.sp

* back to o on vddh, with the holds made short, since a 1 TH inductor stalls the
* transient at the mute edge
alter lout = 1n
alter lint = 1n
alter vsint dc = 0
alter vrefen dc = 0
alter vpd dc = $vddh_on
alter vdump dc = $vddh_on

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
