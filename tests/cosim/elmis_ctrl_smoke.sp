elmis_ctrl d_cosim smoke test

* Runs from the project root after the wrapper is compiled to build/rtl/elmis_ctrl.vvp.
* The analog side is a behavioural stand-in (no kit models): int is a 1 pF node reset to
* 1.9 V, restored by 25 nA and drained during the window by a bleed of 25 nA plus
* 12.5 nA x (k + 1) for each selected element, so weight k reads 8 (k + 1) counts.

.model bridge_in adc_bridge in_low=0.9 in_high=0.9
.model bridge_out dac_bridge out_low=0 out_high=1.8
.model elmis_ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/elmis_ctrl.vvp"]

* logic inputs
vrst_n rst_n 0 pwl(0 0 1u 0 1.002u 1.8)
vclk clk 0 pulse(0 1.8 50n 2n 2n 48n 100n)
vcal cal 0 pwl(0 0 2u 0 2.002u 1.8 3u 1.8 3.002u 0)
vwr wr 0 pwl(0 0 198u 0 198.002u 1.8 199u 1.8 199.002u 0)
vstim stim 0 pwl(0 0 206u 0 206.002u 1.8 208u 1.8 208.002u 0)
vcode0 code0 0 1.8
vzero zero 0 0
vrsel0 rsel0 0 pwl(0 0 181u 0 181.002u 1.8 182u 1.8 182.002u 0 183u 0 183.002u 1.8 184u 1.8
+ 184.002u 0 185u 0 185.002u 1.8 186u 1.8 186.002u 0 187u 0 187.002u 1.8 188u 1.8 188.002u 0 189u 0
+ 189.002u 1.8 190u 1.8 190.002u 0 191u 0 191.002u 1.8 192u 1.8 192.002u 0 193u 0 193.002u 1.8
+ 194u 1.8 194.002u 0 195u 0 195.002u 1.8)
vrsel1 rsel1 0 pwl(0 0 182u 0 182.002u 1.8 184u 1.8 184.002u 0 186u 0 186.002u 1.8 188u 1.8
+ 188.002u 0 190u 0 190.002u 1.8 192u 1.8 192.002u 0 194u 0 194.002u 1.8)
vrsel2 rsel2 0 pwl(0 0 184u 0 184.002u 1.8 188u 1.8 188.002u 0 192u 0 192.002u 1.8)
vrsel3 rsel3 0 pwl(0 0 188u 0 188.002u 1.8)

aadc [rst_n clk cal wr stim cmp zero zero zero zero zero zero zero code0 rsel3 rsel2 rsel1 rsel0]
+ [d_rst_n d_clk d_cal d_wr d_stim d_cmp d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_rsel3 d_rsel2 d_rsel1 d_rsel0] bridge_in

actrl [d_rst_n d_clk d_cal d_wr d_stim d_cmp d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_rsel3 d_rsel2 d_rsel1 d_rsel0]
+ [d_busy d_err d_cal_on d_s_rst d_s_dump d_s_int d_s_elec d_mute
+ d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_rdata13 d_rdata12 d_rdata11 d_rdata10 d_rdata9 d_rdata8 d_rdata7 d_rdata6 d_rdata5 d_rdata4
+ d_rdata3 d_rdata2 d_rdata1 d_rdata0] elmis_ctrl

adac [d_busy d_err d_cal_on d_s_rst d_s_dump d_s_int d_s_elec d_mute
+ d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_rdata13 d_rdata12 d_rdata11 d_rdata10 d_rdata9 d_rdata8 d_rdata7 d_rdata6 d_rdata5 d_rdata4
+ d_rdata3 d_rdata2 d_rdata1 d_rdata0]
+ [busy err cal_on s_rst s_dump s_int s_elec mute
+ sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4
+ rdata3 rdata2 rdata1 rdata0] bridge_out

* behavioural int node and comparator
vr vr 0 1.9
cint int 0 1p
rleak int vr 10g
breset int vr i=(v(int)-v(vr))*1m*v(s_rst)/1.8
irestore 0 int 25n
bsink int 0 i=(v(s_int)/1.8)*(1-v(mute)/1.8)*(25n+12.5n/1.8*(v(sel0)+2*v(sel1)+3*v(sel2)+4*v(sel3)
+ +5*v(sel4)+6*v(sel5)+7*v(sel6)+8*v(sel7)+9*v(sel8)+10*v(sel9)+11*v(sel10)+12*v(sel11)))
bcmp cmp 0 v=0.9*(1+tanh(2000*(v(int)-1.92)))*v(cal_on)/1.8

* read-back and selection as numbers
brdata rdata 0 v=(v(rdata0)+2*v(rdata1)+4*v(rdata2)+8*v(rdata3)+16*v(rdata4)+32*v(rdata5)+64*v(rdata6)
+ +128*v(rdata7)+256*v(rdata8)+512*v(rdata9)+1024*v(rdata10)+2048*v(rdata11)+4096*v(rdata12)+8192*v(rdata13))/1.8
bsel selected 0 v=(v(sel0)+2*v(sel1)+4*v(sel2)+8*v(sel3)+16*v(sel4)+32*v(sel5)+64*v(sel6)
+ +128*v(sel7)+256*v(sel8)+512*v(sel9)+1024*v(sel10)+2048*v(sel11))/1.8

.control
set num_threads=1
save busy err cal_on s_rst s_dump s_int s_elec mute rdata selected int
tran 5n 210u

let fails = 0

* a failed measure keeps the value that it had, so every one starts at a value that fails
let t_busy = -1
let t_cal_on = -2
let t_release = -1
let t_dump = -1
let t_dump_back = -1
let t_window = -1
let t_mute = -1
let t_cal_off = 1
let t_idle = 1
let err_after = 1
let weight = -99
let pedestal_sum = -99
let bleed_weight = -99
let raw_count = -99
let rsel15 = -99
let selected_code1 = -99
let s_elec_pulse = -1
let s_dump_pulse = 9
let s_elec_after = 9

* sequence of the first pedestal
meas tran t_busy when v(busy)=0.9 rise=1
meas tran t_cal_on when v(cal_on)=0.9 rise=1
meas tran t_release when v(s_rst)=0.9 fall=1
meas tran t_dump when v(s_dump)=0.9 fall=1
meas tran t_dump_back when v(s_dump)=0.9 rise=1 from=$&t_cal_on
meas tran t_window when v(s_int)=0.9 rise=1
meas tran t_mute when v(mute)=0.9 rise=1
meas tran t_cal_off when v(cal_on)=0.9 fall=1
meas tran t_idle when v(busy)=0.9 fall=1
let busy_delay_ns = (t_busy - 2e-6)/1n
let cal_on_delay_ns = (t_cal_on - 2e-6)/1n
let release_clocks = (t_release - t_cal_on)/100n
let window_delay_ns = (t_window - t_release)/1n
* node o leaves the dump node as the calibration starts and returns as it ends
let dump_skew_ns = (t_dump - t_cal_on)/1n
let dump_back_ns = (t_dump_back - t_cal_off)/1n
let window_ns = (t_mute - t_window)/1n
let calibration_us = (t_cal_off - t_busy)/1u
echo busy_delay_ns = $&busy_delay_ns
echo cal_on_delay_ns = $&cal_on_delay_ns
echo release_clocks = $&release_clocks
echo window_delay_ns = $&window_delay_ns
echo dump_skew_ns = $&dump_skew_ns
echo dump_back_ns = $&dump_back_ns
echo window_ns = $&window_ns
echo calibration_us = $&calibration_us
* busy rises from the captured cal edge, and the calibration starts four clocks later
if busy_delay_ns < 0 or busy_delay_ns > 10
  echo FAIL busy rise
  let fails = fails + 1
end
if cal_on_delay_ns < 340 or cal_on_delay_ns > 360
  echo FAIL calibration start
  let fails = fails + 1
end
if abs(release_clocks - 140) > 0.05
  echo FAIL reset release
  let fails = fails + 1
end
if abs(window_delay_ns - 100) > 2
  echo FAIL window start
  let fails = fails + 1
end
if abs(dump_skew_ns) > 2 or abs(dump_back_ns) > 2
  echo FAIL s_dump during calibration
  let fails = fails + 1
end
if abs(window_ns - 800) > 2
  echo FAIL window length
  let fails = fails + 1
end
if t_cal_off > 178u or t_idle > 179u
  echo FAIL calibration did not finish before the read-back
  let fails = fails + 1
end

* read-back, rsel = k from 180 + k us
meas tran err_after find v(err) at=179u
let k = 0
while k < 12
  let t_read = 180.5e-6 + k*1e-6
  let weight = -99
  meas tran weight find v(rdata) at=$&t_read
  let expected = 8*(k+1)
  echo weight_$&k = $&weight
  if abs(weight - expected) > 1.01
    echo FAIL weight $&k
    let fails = fails + 1
  end
  let k = k + 1
end
meas tran pedestal_sum find v(rdata) at=192.5u
meas tran bleed_weight find v(rdata) at=193.5u
meas tran raw_count find v(rdata) at=194.5u
echo pedestal_sum = $&pedestal_sum
echo bleed_weight = $&bleed_weight
echo raw_count = $&raw_count
meas tran rsel15 find v(rdata) at=195.5u
echo rsel15 = $&rsel15
* the status word reads valid alone (no stim edge yet)
if abs(bleed_weight - 16) > 1.01 or abs(raw_count - pedestal_sum/8 - 96) > 1.5 or abs(rsel15 - 4) > 0.5
  echo FAIL pedestal read-back
  let fails = fails + 1
end
if err_after > 0.9
  echo FAIL err after calibration
  let fails = fails + 1
end

* code 1 written at 198 us, stim pulse at 206 us
* target 32 - 16 + 8/2 = 20 counts keeps element 1 alone
meas tran selected_code1 find v(selected) at=205u
meas tran s_elec_pulse find v(s_elec) at=207u
meas tran s_dump_pulse find v(s_dump) at=207u
meas tran s_elec_after find v(s_elec) at=209u
echo selected_code1 = $&selected_code1
if abs(selected_code1 - 2) > 0.5
  echo FAIL search of code 1
  let fails = fails + 1
end
if s_elec_pulse < 0.9 or s_dump_pulse > 0.9 or s_elec_after > 0.9
  echo FAIL steering
  let fails = fails + 1
end

echo failures = $&fails
if fails > 0
  echo FAIL elmis_ctrl d_cosim smoke test
  quit 1
end
echo PASS elmis_ctrl d_cosim smoke test
quit 0
.endc

.end
