#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

# the system bench's circuit, calibration and 16 levels, stopped before its pulse
proc system_deck {header netlist kit} {
    set root $model::root
    set control [string map [list @ROOT@ $root] {
* klu is about 15 % faster here, and this deck runs no .noise
* the weights need the charge on int to 1e-4, which reltol=1e-3 does not give
.option klu method=gear reltol=1e-5

.control
set num_threads=1
save i(vdc) v(vdd) v(l_busy) v(l_err)
+ v(l_rd13) v(l_rd12) v(l_rd11) v(l_rd10) v(l_rd9) v(l_rd8) v(l_rd7) v(l_rd6) v(l_rd5) v(l_rd4) v(l_rd3) v(l_rd2) v(l_rd1) v(l_rd0)
tran 50n 1.372m

let t_cal = 2u
let t_cal_settled = 3u
.include @ROOT@/tb/measure/cal_time.sp
meas tran err_level find v(l_err) at=1m
let result_err = err_level gt 0.9
print result_err

* stored values of the calibration, read back from 1.005 ms
.include @ROOT@/tb/measure/word.sp
let n = 0
repeat 14
  unlet t_word stored
  let t_word = 1.005m + n*0.5u + 0.4u
  meas tran stored find word at=$&t_word
  echo "stored_$&n = $&stored"
  let n = n + 1
end

let lsb = 2*11.7e-9
.include @ROOT@/tb/measure/level_error.sp
.endc
.end
}]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @KIT@ $kit @ROOT@ $root @CONTROL@ $control] \
{elmis whole circuit against the real-number model: on-chip calibration and the 16 levels

.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/spice/elmis_top.spice

xtop ibias irst out l_sel11 l_sel10 l_sel9 l_sel8 l_sel7 l_sel6 l_sel5 l_sel4 l_sel3 l_sel2 l_sel1 l_sel0
+ l_s_rst l_s_dump l_s_int l_s_elec l_mute l_cal_on cmp vdd vddh 0 elmis_top

* bench references
iref 0 ibias 1u
rref ibias 0 1g
cref ibias 0 1p
irst 0 irst 11.7n
rrst irst 0 10t
crst irst 0 2p

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

.include @ROOT@/tb/system_stim.inc
.include @ROOT@/tb/ctrl.inc

* the logic's input on cmp
xcmpload cmp 0 0 vdd vdd cmp_nc sky130_fd_sc_hd__buf_2

* out on a 1.65 V bench node for the levels, then on the electrode
sdc out nodedc ctldc 0 bench_switch
sel out nodeel ctlel 0 bench_switch
vdc nodedc 0 1.65
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* electrode
vsense nodeel e1 0
re e1 e2 10k
ce e2 ecm 1n
rep e2 ecm 10meg
vecm ecm 0 1.65
@CONTROL@}]
}

proc print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {} {
    set directory [spice::setting SIGNOFF_DIR]
    set root $model::root

    # ctrl.inc names the co-simulated logic through $ROOT, which only signoff's own decks replace
    set ctrl [file join $root build rtl elmis_ctrl.vvp]
    if {![file exists $ctrl]} {
        error "$ctrl is missing (make rtl builds it)"
    }
    set include [spice::read_text [file join $root tb ctrl.inc]]
    spice::write_text [file join $directory ctrl.inc] [string map [list {$ROOT} $root] $include]

    set parameters [model::block_parameters $directory]

    set header [spice::setting SIGNOFF_HEADER]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set kit [file join $directory kit_cells.spice]
    set deck [system_deck $header $netlist $kit]
    set deck [string map [list "$root/tb/ctrl.inc" [file join $directory ctrl.inc]] $deck]
    spice::write_text [file join $directory system.sp] $deck
    set log [spice::run $directory system.sp]

    if {[model::result [model::read_results $log] err] != 0} {
        error "the transistor calibration ended with err"
    }
    set system [model::read_system $log]

    # the transistors are noiseless in a transient, so the model runs without its noise
    set levels [model::run_model $directory agree $parameters [model::nominal_parameters $parameters] \
        [list +codes=agree +noise=0]]

    lassign [model::level_differences [dict get $system levels] $levels] largest differences
    print_figure max_lsb $largest
    foreach {code difference} $differences {
        print_figure diff_$code $difference
    }
    print_figure cal_time_us [dict get $system cal_time_us]
    print_figure model_cal_time_us [model::figure $levels cal_time_us]

    # stored weights, pedestal sum and bleed weight against the model's, in counts
    for {set index 0} {$index < 14} {incr index} {
        if {![dict exists $system stored $index]} {
            error "the transistors' stored value $index was not read back"
        }
        print_figure stored_diff_$index [expr {[dict get $system stored $index] - [model::figure $levels stored_$index]}]
    }
}

if {[catch main message]} {
    puts stderr "agree bench: $message"
    exit 1
}
