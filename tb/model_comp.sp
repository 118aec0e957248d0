elmis model parameters: comparator trip point and noise

* header, netlist and kit cells of the run, and the bias, vt and sweep start that the blocks
* deck found, written by tb/model_lib.tcl into the run folder
.include model_comp.inc

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* the comparator and the logic's input on cmp come first in every deck of a run, so that
* they draw the same mismatch here and in the blocks deck
xcomp cin inn ibn_cmp 0 cmp vdd vddh 0 elmis_comp
xcmpload cmp 0 0 vdd vdd cmp_nc sky130_fd_sc_hd__buf_2

* bias current and vt as the blocks deck found them while int restores
ibn vddh ibn_cmp {comp_ibn}
vinn inn 0 {comp_vt}
vlow low inn {sweep_low}
vtrip cin low dc 0

.control
set num_threads=1
set numdgt=10

* static trip by a 14 mV sweep from sweep_low above vt
save v(cmp) v(xcomp.db) v(vdd)
dc vtrip 0 14m 0.2m
let half = 0.5*v(vdd)[0]
meas dc v_step when v(cmp)=half rise=1
let v_static = sweep_low + v_step
let result_static = v_static
print result_static

* gain and noise 0.3 mV below the trip: at the trip itself the second stage's transition
* loads the first stage's output, and the noise figure jumps by half from one point to the next
let v_noise = v_step - 0.3m
alter vtrip dc = $&v_noise
alter vtrip ac = 1
ac dec 10 10 100meg
meas ac stage_gain find vdb(xcomp.db) at=10
let result_gain_db = stage_gain
print result_gain_db
delete all
save onoise_spectrum inoise_spectrum onoise_total inoise_total
noise v(xcomp.db) vtrip dec 20 1k 100meg
let result_onoise = onoise_total
print result_onoise
.endc
.end
