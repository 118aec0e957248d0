elmis model parameters: block operating points, capacitances, window edges, two pedestals and the element windows

* header, netlist and kit cells of the run, written by tb/model_lib.tcl
* into the run folder
.include model_blocks.inc

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* the comparator and the logic's input on cmp come first in every deck of a run, so that
* they draw the same mismatch here and in the comparator deck. It is powered down in the level
* cases, as in elmis_top, since its bias from elmis_bias is off there
xcomp int vt ibn_cmp pd_h cmp vdd vddh 0 elmis_comp
xcmpload cmp 0 0 vdd vdd cmp_nc sky130_fd_sc_hd__buf_2
vibn ibn_bias ibn_cmp 0

* bench references
iref 0 ibias 1u
rref ibias 0 1g
cref ibias 0 1p
irst 0 irst 11.7n
rrst irst 0 10t
crst irst 0 2p

* cases, one for each step of vcase:
*   0 the bleed, 1 to 12 element k alone, 13 all, with o on out at 1.65 V
*   14 and 15 the bleed and all with the element drains raised by drain_offset
*   16 the bleed and 17 to 20 elements 8 to 11, armed on vrr as in calibration
* ref_en_h is high in the calibration cases only, as in the whole circuit, because it also
* doubles the boost amplifier's bias, and a level is delivered at the stimulation bias
.param drain_offset = 0.02
vcase case 0 dc 0
.func tri(d) {max(0, 1 - abs(d))}
bcal cal 0 v = v(case) > 15.5 ? 1 : 0
bref_en ref_en_h 0 v = {vddh}*v(cal)
bpd pd_h 0 v = {vddh}*(1 - v(cal))
belec s_elec_h 0 v = {vddh}*(1 - v(cal))
vdump s_dump_h 0 0
boffset offset 0 v = {drain_offset}*(tri(v(case) - 14) + tri(v(case) - 15))
bsel0 sel0 0 v = {vdd}*(tri(v(case) - 1) + tri(v(case) - 13) + tri(v(case) - 15))
bsel1 sel1 0 v = {vdd}*(tri(v(case) - 2) + tri(v(case) - 13) + tri(v(case) - 15))
bsel2 sel2 0 v = {vdd}*(tri(v(case) - 3) + tri(v(case) - 13) + tri(v(case) - 15))
bsel3 sel3 0 v = {vdd}*(tri(v(case) - 4) + tri(v(case) - 13) + tri(v(case) - 15))
bsel4 sel4 0 v = {vdd}*(tri(v(case) - 5) + tri(v(case) - 13) + tri(v(case) - 15))
bsel5 sel5 0 v = {vdd}*(tri(v(case) - 6) + tri(v(case) - 13) + tri(v(case) - 15))
bsel6 sel6 0 v = {vdd}*(tri(v(case) - 7) + tri(v(case) - 13) + tri(v(case) - 15))
bsel7 sel7 0 v = {vdd}*(tri(v(case) - 8) + tri(v(case) - 13) + tri(v(case) - 15))
bsel8 sel8 0 v = {vdd}*(tri(v(case) - 9) + tri(v(case) - 13) + tri(v(case) - 15) + tri(v(case) - 17))
bsel9 sel9 0 v = {vdd}*(tri(v(case) - 10) + tri(v(case) - 13) + tri(v(case) - 15) + tri(v(case) - 18))
bsel10 sel10 0 v = {vdd}*(tri(v(case) - 11) + tri(v(case) - 13) + tri(v(case) - 15) + tri(v(case) - 19))
bsel11 sel11 0 v = {vdd}*(tri(v(case) - 12) + tri(v(case) - 13) + tri(v(case) - 15) + tri(v(case) - 20))

* reset release at 2.0 us, window start at 2.1 us and mute 8 clocks later, each through the
* logic's output buffer and a level shifter, as in elmis_top. The sources stay flat until the
* transients below give them their edges: where a dc point does not converge, ngspice falls back
* to a transient of its own and takes the sources' values at its end, which would release the
* reset, join o to int and mute the cascode in a level case
vrst_in rst_a 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
xbrst rst_a 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_2
xlrst rst_b s_rst_h rst_nc vdd vddh 0 elmis_lshv
vint_in int_a 0 dc 0 pwl(0 0 1 0)
xbint int_a 0 0 vdd vdd int_b sky130_fd_sc_hd__buf_2
xlint int_b s_int_h int_nc vdd vddh 0 elmis_lshv
vmute_in mute_a 0 dc 0 pwl(0 0 1 0)
xbmute mute_a 0 0 vdd vdd mute_b sky130_fd_sc_hd__buf_2
xlmute mute_b mute_h mute_nc vdd vddh 0 elmis_lshv

* analog core as elmis_top joins it, with an ammeter and an offset between the element drains and x
xbias ibias ng vx_ref vr vrr vt ibp_amp ibn_bias ref_en_h vdd vddh 0 elmis_bias
xinteg irst int vr vdd s_rst_h vddh 0 elmis_integ
xsink x x out int vrr vx_ref ibp_amp s_elec_h s_int_h s_dump_h mute_h pd_h vddh 0 elmis_sink
xdac xd ng sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd 0 elmis_dac
vxd xd xo 0
bxd xo x v = v(offset)
cwx x 0 4f
cwint int 0 6f
cwvr vr 0 5f
cwvt vt 0 3f
cwng ng 0 10f
vout out 0 1.65

* dc path for int while the reset is open, in the capacitance runs only
rpath int npath 1e15
vpath npath 0 dc 2
iprobe 0 int dc 0 ac 0

* the pedestal's charge on int needs to 1e-4, which reltol=1e-3 does not give
.option method=gear reltol=1e-5

.control
set num_threads=1
set numdgt=10

* operating points
save i(vout) v(x) v(xsink.o) v(vr) v(vt) v(vdd)
dc vcase 0 16 1
let supply_value = v(vdd)[0]
set supply = "$&supply_value"
let n = 0
repeat 17
  let result_i_out_$&n = -i(vout)[n]
  let result_x_$&n = v(x)[n]
  let result_o_$&n = v(xsink.o)[n]
  let result_vr_$&n = v(vr)[n]
  let result_vt_$&n = v(vt)[n]
  print result_i_out_$&n result_x_$&n result_o_$&n result_vr_$&n result_vt_$&n
  let n = n + 1
end
let vr_cal = v(vr)[16]

* restore time that each windowed element's dc current asks for, with 0.4 % to spare
let restore_time = 0*vector(12)
let k = 8
repeat 4
  let restore_time[k] = 1.004*16*(i(vout)[0] - i(vout)[k + 1])/11.7n*50n
  let k = k + 1
end

* capacitance of int alone and with o joined, armed bleed, reset open, at 10 kHz, the rate
* of a restore; the irst pin's own capacitance adds to it below 100 kHz
alter vcase dc = 16
alter vrst_in dc = 0
alter rpath = 1e5
alter vpath dc = $&vr_cal
alter iprobe ac = 1
save v(int)
ac lin 1 10k 10k
let result_c_int = imag(1/v(int))/(2*pi*10k)
print result_c_int
alter vint_in dc = $supply
ac lin 1 10k 10k
let result_c_joined = imag(1/v(int))/(2*pi*10k)
print result_c_joined

* one pedestal: reset release, window start, mute 8 clocks later and the comparator's crossing
alter rpath = 1e15
alter iprobe ac = 0
alter vrst_in dc = {vdd}
alter vint_in dc = 0
alter @vrst_in[pwl] = [ 0 $supply 2.0u $supply 2.001u 0 ]
alter @vint_in[pwl] = [ 0 0 2.1u 0 2.101u $supply ]
alter @vmute_in[pwl] = [ 0 0 2.9u 0 2.901u $supply ]
save v(int) v(s_rst_h) v(s_int_h) v(mute_h) v(vt) v(cmp) v(vdd) v(vddh) i(vibn)
tran 0.2n 18.9u 0 50n
let half = 0.5*v(vdd)[0]
let half_h = 0.5*v(vddh)[0]
meas tran t_rst when v(s_rst_h)=half_h fall=1
meas tran t_int when v(s_int_h)=half_h rise=1
meas tran t_mute when v(mute_h)=half_h rise=1
meas tran t_cmp when v(cmp)=half rise=1
let t_open = t_int - 2n
let t_started = t_int + 50n
meas tran v_open find v(int) at=$&t_open
meas tran v_started find v(int) at=$&t_started

* vt and the comparator's bias while int restores; vt sits lower than with the reset closed,
* since vr no longer sinks irst
let t_from = t_mute + 1u
let t_to = t_mute + 3u
meas tran vt_restore avg v(vt) from=$&t_from to=$&t_to
meas tran ibn_restore avg i(vibn) from=$&t_from to=$&t_to

let result_t_rst = t_rst
let result_t_int = t_int
let result_t_mute = t_mute
let result_t_cmp = t_cmp
let result_v_open = v_open
let result_t_open = t_open
let result_v_started = v_started
let result_t_started = t_started
let result_vt_restore = vt_restore
let result_ibn = ibn_restore
print result_t_rst result_t_int result_t_mute result_t_cmp result_v_open result_t_open
print result_v_started result_t_started result_vt_restore result_ibn

* int's crossing of the level where vt sat, which the element windows below are taken against
set window_level = "$&vt_restore"
meas tran t_cross when v(int)=$window_level rise=1 from=$&t_mute
let result_window_start_16 = t_int
let result_window_cross_16 = t_cross
print result_window_start_16 result_window_cross_16
set bleed_cross = "$&t_cross"
set pedestal_cmp = "$&t_cmp"

* The windows of elements 8 to 11, each from its armed operating point until int crosses the
* same level, which stops them before cmp switches. int's voltage after the window does not
* give the charge, because the comparator's input makes the capacitance of int fall by about
* 1 % as int moves away from vt.

* device bypass takes about a quarter off each window run and moves its crossing by under
* 0.1 count, so it is turned on here only, after the operating points and the pedestal
option bypass=1
save v(int) v(s_int_h) v(xsink.o) v(vddh)
foreach element 8 9 10 11
  let next_case = $element + 9
  set window_case = "$&next_case"
  alter vcase dc = $window_case
  let window_stop = $bleed_cross + dc1.restore_time[$element] + 0.4u
  tran 0.2n $&window_stop 0 500n
  let half_h = 0.5*v(vddh)[0]
  meas tran t_start when v(s_int_h)=half_h rise=1
  meas tran t_cross when v(int)=$window_level rise=1 from=2.9u
  let result_window_start_$window_case = t_start
  let result_window_cross_$window_case = t_cross
  let result_o_$window_case = v(xsink.o)[0]
  print result_window_start_$window_case result_window_cross_$window_case result_o_$window_case
end

* The first pedestal starts from an operating point, and a second one that follows it by 40
* clocks after its crossing, as the logic runs them, crosses about half a count earlier at
* ss_cold, where the whole circuit's counted pedestals lie. The model takes its crossing phase
* from the second one, since the rounding of every integer count depends on that phase.
option bypass=0
let close = 100n*ceil(($pedestal_cmp + 100n)/100n)
let close_end = close + 1n
let release = close + 4u
let release_end = release + 1n
let start = release + 100n
let start_end = start + 1n
let mute = release + 900n
let mute_end = mute + 1n
let second_stop = release + 16.9u
set close = "$&close"
set close_end = "$&close_end"
set release = "$&release"
set release_end = "$&release_end"
set start = "$&start"
set start_end = "$&start_end"
set mute = "$&mute"
set mute_end = "$&mute_end"
set second_stop = "$&second_stop"
alter vcase dc = 16
alter @vrst_in[pwl] = [ 0 $supply 2.0u $supply 2.001u 0 $close 0 $close_end $supply $release $supply $release_end 0 ]
alter @vint_in[pwl] = [ 0 0 2.1u 0 2.101u $supply $close $supply $close_end 0 $start 0 $start_end $supply ]
alter @vmute_in[pwl] = [ 0 0 2.9u 0 2.901u $supply $close $supply $close_end 0 $mute 0 $mute_end $supply ]
save v(s_int_h) v(mute_h) v(cmp) v(vdd) v(vddh)
tran 0.2n $second_stop 0 50n
let half = 0.5*v(vdd)[0]
let half_h = 0.5*v(vddh)[0]
meas tran t_mute_second when v(mute_h)=half_h rise=2
meas tran t_cmp_second when v(cmp)=half rise=2
let result_t_mute_second = t_mute_second
let result_t_cmp_second = t_cmp_second
print result_t_mute_second result_t_cmp_second
.endc
.end
