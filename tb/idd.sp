elmis supply current at full scale, comparator powered down

.include $ROOT/spice/elmis_top.spice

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

* stim high from 10 us, comparator powered down (cal_on low)
vreset rsta 0 {vdd}
vmute mutea 0 0
vint inta 0 0
vcal calona 0 0
velec eleca 0 pwl(0 0 10u 0 10.002u {vdd})
vdump dumpa 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rreset rsta rst 50
rmute mutea mute 50
rint inta int 50
rcal calona calon 50
relec eleca elec 50
rdump dumpa dump 50
ccmp cmp 0 2f
vdc out 0 1.65

* tb/idd.tcl adds the synthesised elmis_ctrl at transistor level in parts, because its
* 23,000 kit transistors took ngspice past 15 GB in one deck with the kit's binned models

.control
set num_threads=1
save i(vdd) i(vddh) i(vdc)
tran 20n 40u
.include $ROOT/tb/measure/supply.sp
.endc
.end
