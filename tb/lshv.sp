level shifter, vdd to vddh

* supplies
vcore vdd 0 {vdd}
vhigh vddh 0 {vddh}

* input through 50 ohm with 2 ns edges
vin src 0 pulse(0 {vdd} 100n 2n 2n 200n 400n)
rin src in 50

xdut in out_h outb_h vdd vddh 0 elmis_lshv
cout out_h 0 5f
coutb outb_h 0 5f

.control
set num_threads=1
save v(in) v(out_h) v(outb_h) v(vdd) v(vddh) i(vcore) i(vhigh)
tran 0.05n 500n

let supply = v(vddh)[0]
let core = v(vdd)[0]
let half = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
meas tran t_rise_lo when v(out_h)=lo rise=1
meas tran t_rise_hi when v(out_h)=hi rise=1
meas tran t_fall_hi when v(out_h)=hi fall=1
meas tran t_fall_lo when v(out_h)=lo fall=1
meas tran t_in_rise when v(in)=0.5*core rise=1
meas tran t_in_fall when v(in)=0.5*core fall=1
meas tran t_out_rise when v(out_h)=half rise=1
meas tran t_out_fall when v(out_h)=half fall=1
meas tran t_outb_fall when v(outb_h)=half fall=1
meas tran t_outb_rise when v(outb_h)=half rise=1

* static current with in high and with in low, from both supplies
meas tran idd_high avg i(vcore) from=250n to=300n
meas tran iddh_high avg i(vhigh) from=250n to=300n
meas tran idd_low avg i(vcore) from=450n to=500n
meas tran iddh_low avg i(vhigh) from=450n to=500n

if t_rise_lo gt t_rise_hi
  echo "error: out_h rise not found"
  quit 1
end
if t_fall_lo lt t_fall_hi
  echo "error: out_h fall not found"
  quit 1
end

let rise_ns = (t_rise_hi - t_rise_lo)*1e9
let fall_ns = (t_fall_lo - t_fall_hi)*1e9
let delay_up = t_out_rise - t_in_rise
let delay_down = t_out_fall - t_in_fall
let delay_ns = 1e9*delay_up
if delay_down gt delay_up
  let delay_ns = 1e9*delay_down
end
let leak_high = abs(idd_high) + abs(iddh_high)
let leak_low = abs(idd_low) + abs(iddh_low)
let ileak_na = 1e9*leak_high
if leak_low gt leak_high
  let ileak_na = 1e9*leak_low
end
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "ileak_na = $&ileak_na"
.endc
.end
