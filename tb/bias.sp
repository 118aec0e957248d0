elmis_bias operating point and enable

xbias ibias ng vx_ref vr vrr vt ibp_amp ibn_cmp ref_en_h vdd vddh 0 elmis_bias

* bench reference, 1 uA with 1 GOhm and 1 pF
iref 0 ibias 1u
rref ibias 0 1g
cref ibias 0 1p

* loads standing for the next stages
vamp vddh ampd 0
xamp ibp_amp ibp_amp ampd ampd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcmp cmpd 0 0
xcmp ibn_cmp ibn_cmp cmpd cmpd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
irst 0 vr 11.7n
* element 11 at ff_hot with 10 % to spare, drawn from vrr while enabled
irr vrr 0 pwl(0 0 30u 0 30.1u 3.5u)

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ven ref_en_h 0 pwl(0 0 20u 0 20.002u {vddh})

.control
set num_threads=1
save v(ng) v(vx_ref) v(vr) v(vrr) v(vt) i(vdd) i(vddh) v(ibn_cmp) i(vamp) i(vcmp)
tran 10n 40u
let vdiff = v(vt)-v(vr)
meas tran ngv find v(ng) at=19u
meas tran vxv find v(vx_ref) at=19u
meas tran vrv find v(vr) at=19u
meas tran vtoff find vdiff at=19u
meas tran vton find vdiff at=39u
let vrrdiff = v(vrr)-v(vr)
meas tran vrr_idle find vrrdiff at=29u
meas tran vrr_load find vrrdiff at=39u
meas tran idd_off find i(vdd) at=19u
meas tran iamp find i(vamp) at=19u
meas tran icmp find i(vcmp) at=39u
meas tran iddh_off find i(vddh) at=19u
meas tran iddh_on find i(vddh) at=39u
let ngm = ngv*1000
let vxm = vxv*1000
let vtoff_mv = vtoff*1000
let vton_mv = vton*1000
let iq = -(idd_off+iddh_off)*1e6
let iqon = -(idd_off+iddh_on)*1e6
echo "ng_mv = $&ngm"
echo "vx_ref_mv = $&vxm"
echo "vr_v = $&vrv"
echo "vt_off_mv = $&vtoff_mv"
echo "vt_on_mv = $&vton_mv"
let vrr_idle_mv = vrr_idle*1000
let vrr_load_mv = vrr_load*1000
echo "vrr_idle_mv = $&vrr_idle_mv"
echo "vrr_load_mv = $&vrr_load_mv"
echo "supply_off_ua = $&iq"
echo "supply_on_ua = $&iqon"
let iamp_na = iamp*1e9
let icmp_na = icmp*1e9
echo "ibp_amp_na = $&iamp_na"
echo "ibn_cmp_na = $&icmp_na"
.endc
.end
