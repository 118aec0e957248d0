integrating node, reset and restore

* supplies and bias stand-ins
vcore vdd 0 {vdd}
vhigh vddh 0 {vddh}
* vr as elmis_bias makes it, a thick pfet above a thin lvt pfet diode below vdd, and vcg on vdd as in elmis_top
vref vr 0 {vdd+0.48}
vgate vcg 0 {vdd}

* restore current from a high-impedance bench source
irestore 0 pin 11.7n
rpin pin 0 10T
cpin pin 0 2p

* reset opens at 2 us, driven from the core domain as in elmis_top
vrst rst_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rrst rst_src rst 50
xbrst rst 0 0 vdd vdd brst sky130_fd_sc_hd__buf_2
xlrst brst s_rst_h rst_nc vdd vddh 0 elmis_lshv

* element stand-in, 302 nA for 800 ns from 2.1 us
idraw int 0 pwl(0 0 2.1u 0 2.101u 302n 2.9u 302n 2.901u 0)

xdut pin int vr vcg s_rst_h vddh 0 elmis_integ

* second copy with int forced, to read the restore path over the int range
vforce int2 0 {vdd+0.48}
* a third copy at the lowest int, element 11 8 % high on the low MIM corner
vforce3 int3 0 {vdd-0.5}
irestore3 0 pin3 11.7n
rpin3 pin3 0 10T
cpin3 pin3 0 2p
xdut3 pin3 int3 vr vcg 0 vddh 0 elmis_integ
irestore2 0 pin2 11.7n
rpin2 pin2 0 10T
cpin2 pin2 0 2p
xdut2 pin2 int2 vr vcg 0 vddh 0 elmis_integ

.control
set num_threads=1
save v(int) v(pin) i(vforce) v(pin2) i(vforce3) v(pin3) v(vr) v(int2)
tran 1n 14u

meas tran v_closed find v(int) at=1.99u
meas tran v_open find v(int) at=2.05u
meas tran v_draw0 find v(int) at=2.2u
meas tran v_draw1 find v(int) at=2.8u
* the pin relaxes with a time constant near 6 us after the draw, so the restore slope is taken late
meas tran v_rest0 find v(int) at=6u
meas tran v_rest1 find v(int) at=14u
meas tran pin_avg avg v(pin) from=6u to=14u

let slope_draw = (v_draw1 - v_draw0)/0.6u
let slope_rest = (v_rest1 - v_rest0)/8u
if slope_rest le 0
  echo "error: no restore slope"
  quit 1
end
let cint = 302n/(slope_rest - slope_draw)
let cint_pf = cint*1e12
let irst_na = cint*slope_rest*1e9
let step_mv = (v_open - v_closed - slope_rest*60n)*1e3
echo "cint_pf = $&cint_pf"
echo "irst_na = $&irst_na"
echo "step_mv = $&step_mv"
let vpin_v = pin_avg
echo "vpin_v = $&vpin_v"

* forced int at the ends of its range, from 1 V below vr to vt, DC
let vt_level = v(vr)[0] + 0.03
alter vforce dc = $&vt_level
op
let irst_low_na = 1e9*i(vforce3)
let irst_high_na = 1e9*i(vforce)
let vpin_low_v = v(pin3)
let vpin_high_v = v(pin2)
let headroom_v = vpin_high_v - v(int2)
echo "irst_low_na = $&irst_low_na"
echo "irst_high_na = $&irst_high_na"
echo "vpin_low_v = $&vpin_low_v"
echo "vpin_high_v = $&vpin_high_v"
echo "headroom_v = $&headroom_v"
.endc
.end
