elmis full-scale pulse into the electrode

.include $ROOT/spice/elmis_top.spice
.include $ROOT/spice/elmis_bias.spice
.include $ROOT/spice/elmis_dac.spice
.include $ROOT/spice/elmis_sink.spice
.include $ROOT/spice/elmis_integ.spice
.include $ROOT/spice/elmis_comp.spice
.include $ROOT/spice/elmis_lshv.spice

xtop ibias irst out s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 rst dump int elec mute calon cmp vdd vddh 0 elmis_top

* bench references
iref 0 ibias 1u
rref ibias 0 1g
cref ibias 0 1p
irst 0 irst 11.7n
rrst irst 0 10t
crst irst 0 2p

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* nominal full-scale set 11 10 9 8 3 2
vs11 s11a 0 {vdd}
vs10 s10a 0 {vdd}
vs9 s9a 0 {vdd}
vs8 s8a 0 {vdd}
vs7 s7a 0 0
vs6 s6a 0 0
vs5 s5a 0 0
vs4 s4a 0 0
vs3 s3a 0 {vdd}
vs2 s2a 0 {vdd}
vs1 s1a 0 0
vs0 s0a 0 0
rs11 s11a s11 50
rs10 s10a s10 50
rs9 s9a s9 50
rs8 s8a s8 50
rs7 s7a s7 50
rs6 s6a s6 50
rs5 s5a s5 50
rs4 s4a s4 50
rs3 s3a s3 50
rs2 s2a s2 50
rs1 s1a s1 50
rs0 s0a s0 50

* steering as the logic does it: stim at 30 us for the dc level, then 100 us into the electrode
vreset rsta 0 {vdd}
vmute mutea 0 0
vint inta 0 0
vcal calona 0 0
velec eleca 0 pwl(0 0 30u 0 30.002u {vdd} 60u {vdd} 60.002u 0 80u 0 80.002u {vdd} 180u {vdd} 180.002u 0)
vdump dumpa 0 pwl(0 {vdd} 30u {vdd} 30.002u 0 60u 0 60.002u {vdd} 80u {vdd} 80.002u 0 180u 0 180.002u {vdd})
rreset rsta rst 50
rmute mutea mute 50
rint inta int 50
rcal calona calon 50
relec eleca elec 50
rdump dumpa dump 50
ccmp cmp 0 2f

* out on a 1.65 V bench node for the dc level, then on the electrode
sdc out nodedc ctldc 0 bench_switch
sel out nodeel ctlel 0 bench_switch
vdc nodedc 0 1.65
vctldc ctldc 0 pwl(0 1 65u 1 65.1u 0)
vctlel ctlel 0 pwl(0 0 70u 0 70.1u 1)
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* electrode
vsense nodeel e1 0
re e1 e2 10k
ce e2 ecm 1n
rep e2 ecm 10meg
vecm ecm 0 1.65

* trapezoidal ringing on i(vsense) alternates by 1 % from one time point to the next
.option method=gear

.control
set num_threads=1
save i(vdc) i(vsense) v(out)
tran 20n 200u
let lsb = 2*11.7e-9
let width = 100e-6
.include $ROOT/tb/measure/charge_error.sp

* waveform for the datasheet, in the run folder
let isink = -i(vsense)
wrdata pulse_wave.txt isink v(out)
.endc
.end
