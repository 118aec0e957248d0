integrating node, reset and restore

* supplies and bias stand-ins
vhigh vddh 0 {vddh}
vref vr 0 1.9
vgate vcg 0 1.4

* restore current from a high-impedance bench source
irestore 0 pin 11.7n
rpin pin 0 10T
cpin pin 0 2p

* reset opens at 2 us through 50 ohm with 2 ns edges
vrst rst_src 0 pwl(0 {vddh} 2u {vddh} 2.002u 0)
rrst rst_src s_rst_h 50

* element stand-in, 302 nA for 800 ns from 2.1 us
idraw int 0 pwl(0 0 2.1u 0 2.101u 302n 2.9u 302n 2.901u 0)

xdut pin int vr vcg s_rst_h vddh 0 elmis_integ

* second copy with int forced, to read the restore path over the int range
vforce int2 0 1.9
irestore2 0 pin2 11.7n
rpin2 pin2 0 10T
cpin2 pin2 0 2p
xdut2 pin2 int2 vr vcg 0 vddh 0 elmis_integ

.control
set num_threads=1
save v(int) v(pin) i(vforce) v(pin2)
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

* forced int at the ends of its range, DC
dc vforce 0.9 1.93 1.03
let irst_low_na = 1e9*i(vforce)[0]
let irst_high_na = 1e9*i(vforce)[1]
let vpin_low_v = v(pin2)[0]
let vpin_high_v = v(pin2)[1]
let headroom_v = vpin_high_v - 1.93
echo "irst_low_na = $&irst_low_na"
echo "irst_high_na = $&irst_high_na"
echo "vpin_low_v = $&vpin_low_v"
echo "vpin_high_v = $&vpin_high_v"
echo "headroom_v = $&headroom_v"
.endc
.end
