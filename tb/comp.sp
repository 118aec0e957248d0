comparator on the restore ramp, power-down and noise

.param vt=1.93 slope=3.8k

* supplies, each wake copy has its own to read its current
vcore vdd 0 {vdd}
vhigh vddh 0 {vddh}
vcorehi vddhi 0 {vdd}
vhighhi vddhhi 0 {vddh}
vcorelo vddlo 0 {vdd}
vhighlo vddhlo 0 {vddh}

* threshold stand-in
vthr inn 0 {vt}

* ramp copy, two measurement cycles from 30 mV below vt
* a pedestal-sized drop of 3 mV, then an element-7-sized drop of 78 mV, each restored at 3.8 mV/us
vinp inp 0 dc {vt-0.03} pwl(0 {vt-0.03} 2u {vt-0.03} 2.8u {vt-0.033} {2.8u+0.058/slope} {vt+0.025}
+ {2.9u+0.058/slope} {vt-0.03} 24u {vt-0.03} 24.8u {vt-0.108} {24.8u+0.133/slope} {vt+0.025})
iramp vddh ibr 200n
xramp inp inn ibr 0 cmpr vdd vddh 0 elmis_comp
cramp cmpr 0 5f

* wake copies, pd_h falls at 2 us through 50 ohm
vpd pd_src 0 pwl(0 {vddh} 2u {vddh} 2.002u 0)
rpd pd_src pd_h 50
vabove inp_hi 0 {vt+0.02}
vbelow inp_lo 0 {vt-0.03}
iwakehi vddh ibh 200n
iwakelo vddh ibl 200n
xwakehi inp_hi inn ibh pd_h cmph vddhi vddhhi 0 elmis_comp
xwakelo inp_lo inn ibl pd_h cmpl vddlo vddhlo 0 elmis_comp
cwakehi cmph 0 5f
cwakelo cmpl 0 5f

.control
set num_threads=1
save v(xramp.db) v(inp) v(cmpr) v(cmph) v(cmpl) v(ibh) v(vdd) i(vcorehi) i(vhighhi) i(vcorelo) i(vhighlo)
tran 5n 60u

let core = v(vdd)[0]
let t_pd = 2u

* ramp crossings
meas tran t_cross1 when v(cmpr)=0.5*core rise=1
meas tran v_cross1 find v(inp) when v(cmpr)=0.5*core rise=1
meas tran t_cross2 when v(cmpr)=0.5*core rise=2
meas tran early max v(cmpr) from=0 to=2.8u
if early gt 0.5*core
  echo "error: ramp copy high before the ramp"
  quit 1
end
if t_cross1 lt 2.8u
  echo "error: no crossing on the first ramp"
  quit 1
end
if t_cross2 lt 24.8u
  echo "error: no crossing on the second ramp"
  quit 1
end

* wake and power-down state
meas tran t_wake when v(cmph)=0.5*core rise=1
meas tran ib_final find v(ibh) at=58u
meas tran t_bias when v(ibh)=ib_final-2m rise=1
meas tran off_level max v(cmph) from=0.5u to=1.99u
meas tran glitch max v(cmpl) from=0 to=60u
let supply_hi = abs(i(vcorehi)) + abs(i(vhighhi))
let supply_lo = abs(i(vcorelo)) + abs(i(vhighlo))
meas tran off_hi avg supply_hi from=1u to=1.99u
meas tran off_lo avg supply_lo from=1u to=1.99u
meas tran on_hi avg supply_hi from=45u to=55u
meas tran on_lo avg supply_lo from=45u to=55u
if t_wake lt t_pd
  echo "error: wake copy never rose"
  quit 1
end
if off_level gt 0.1*core
  echo "error: cmp not low while powered down"
  quit 1
end
if glitch gt 0.5*core
  echo "error: cmp rose with inp 30 mV below inn"
  quit 1
end

* static trip point, coarse then fine
dc vinp 1.9 1.96 0.5m
meas dc v_coarse when v(cmpr)=0.5*tran1.core rise=1
let sweep_lo = v_coarse - 0.6m
let sweep_hi = v_coarse + 0.6m
dc vinp $&sweep_lo $&sweep_hi 10u
meas dc v_trip when v(cmpr)=0.5*tran1.core rise=1

* delays count from the moment the ramp passes the static trip point
* the 200 nA that the bias feeds into ibn_cmp is counted in ion
let offset_mv = (tran1.v_cross1 - 1.93)*1e3
let static_offset_mv = (v_trip - 1.93)*1e3
let delay_ns = (tran1.t_cross1 - 2.8u - (v_trip - 1.897)/3.8k)*1e9
let delay_deep_ns = (tran1.t_cross2 - 24.8u - (v_trip - 1.822)/3.8k)*1e9
let delay_spread_ns = delay_deep_ns - delay_ns
let decide_ns = (tran1.t_wake - tran1.t_pd)*1e9
let settle_ns = (tran1.t_bias - tran1.t_pd)*1e9
let wake_ns = decide_ns
if settle_ns gt decide_ns
  let wake_ns = settle_ns
end
let ion_ua = tran1.on_hi*1e6 + 0.2
if tran1.on_lo gt tran1.on_hi
  let ion_ua = tran1.on_lo*1e6 + 0.2
end
let ioff_na = tran1.off_hi*1e9
if tran1.off_lo gt tran1.off_hi
  let ioff_na = tran1.off_lo*1e9
end
echo "offset_mv = $&offset_mv"
echo "static_offset_mv = $&static_offset_mv"
echo "delay_ns = $&delay_ns"
echo "delay_spread_ns = $&delay_spread_ns"
echo "decide_ns = $&decide_ns"
echo "settle_ns = $&settle_ns"
echo "wake_ns = $&wake_ns"
echo "ion_ua = $&ion_ua"
echo "ioff_na = $&ioff_na"

* small-signal gain and pole of the first stage at the trip point
alter vinp dc = v_trip
alter vinp ac = 1
ac dec 10 10 100meg
meas ac stage_gain find vdb(xramp.db) at=10
meas ac stage_pole when vdb(xramp.db)=stage_gain-3 fall=1
let gain_db = stage_gain
let pole_khz = stage_pole/1k
echo "gain_db = $&gain_db"
echo "pole_khz = $&pole_khz"
set stage_gain_db = "$&stage_gain"

* noise at the first-stage output from 1 kHz to 100 MHz, far above its pole, referred back through the gain
* drifts below 1 kHz are shared by the pedestals and the elements
* the integrated plot is current after the analysis, and onoise_total is already in volts rms
delete all
save onoise_spectrum inoise_spectrum onoise_total inoise_total
noise v(xramp.db) vinp dec 20 1k 100meg
let noise_uv = onoise_total/10^($stage_gain_db/20)*1e6
echo "noise_uv = $&noise_uv"
.endc
.end
