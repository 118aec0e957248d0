# procedures shared by tb/model.tcl and tb/agree.tcl
source [file join [file dirname [file normalize [info script]]] spice_lib.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the bench restore current, which defines the LSB
    variable irst 11.7e-9

    # design currents of the element table, in A, and the bleed of two 6 nA units
    variable design_currents {6.0e-9 10.5e-9 18.4e-9 32.2e-9 56.3e-9 98.5e-9 172e-9 302e-9 528e-9 924e-9 1617e-9 2830e-9}
    variable design_bleed 12e-9

    # drain offset of the conductance cases, V
    variable drain_offset 0.02

    # window edges of the transient, s
    variable t_release 2.0e-6
    variable t_window 2.1e-6
    variable window 0.8e-6
}




# subcircuits copied from a kit library, in the order asked
proc model::kit_cells {library names} {
    set channel [open $library]
    set cells [dict create]
    set current ""
    while {[gets $channel line] >= 0} {
        if {$current eq "" && [regexp {^\.subckt\s+(\S+)} $line -> name] && $name in $names} {
            set current $name
        }
        if {$current ne ""} {
            dict append cells $current $line\n
            if {[regexp -nocase {^\.ends} $line]} {
                set current ""
            }
        }
    }
    close $channel
    set text ""
    foreach name $names {
        if {![dict exists $cells $name]} {
            error "$library holds no subcircuit $name"
        }
        append text [dict get $cells $name]
    }
    return $text
}

proc model::kit_library {} {
    set library [file join [spice::setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $library]} {
        error "cannot read the kit's cell library $library"
    }
    return $library
}


# lines "result_NAME = VALUE" of a log
proc model::read_results {text} {
    set results [dict create]
    foreach line [split $text \n] {
        if {[regexp {^result_(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "result $name is not a number: '$value'"
            }
            if {[dict exists $results $name]} {
                error "result $name is printed twice"
            }
            dict set results $name $value
        }
    }
    return $results
}

proc model::result {results name} {
    if {![dict exists $results $name]} {
        error "no result $name in the block simulations"
    }
    return [dict get $results $name]
}

# lines "NAME = VALUE" of the model bench
proc model::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "model figure $name is not a number: '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the model printed no $name"
    }
    return [dict get $figures $name]
}

# operating-point cases of the blocks deck, one for each step of vcase:
# 0 the bleed, 1 to 12 element k alone, 13 all, with o on out at 1.65 V;
# 14 and 15 the bleed and all with the element drains raised by drain_offset;
# 16 the bleed and 17 to 20 elements 8 to 11 armed on vrr as in calibration
proc model::case_count {} {
    return 21
}

proc model::select_expression {element} {
    set terms [list "tri(v(case) - [expr {$element + 1}])" "tri(v(case) - 13)" "tri(v(case) - 15)"]
    if {$element >= 8} {
        lappend terms "tri(v(case) - [expr {$element + 9}])"
    }
    return "{vdd}*([join $terms { + }])"
}

proc model::blocks_deck {header netlist kit vdd vddh} {
    variable drain_offset
    variable t_release
    variable t_window
    variable window

    set selects ""
    for {set k 0} {$k < 12} {incr k} {
        append selects "bsel$k sel$k 0 v = [select_expression $k]\n"
    }

    set prints ""
    for {set n 0} {$n < [case_count]} {incr n} {
        foreach {name vector} {i_out -i(vout) x v(x) o v(xsink.o) vr v(vr) vt v(vt)} {
            append prints "let result_${name}_$n = ${vector}\[$n\]\nprint result_${name}_$n\n"
        }
    }

    set edge 1e-9
    set release_end [expr {$t_release + $edge}]
    set window_end [expr {$t_window + $edge}]
    set mute [expr {$t_window + $window}]
    set mute_end [expr {$mute + $edge}]
    set stop [expr {$mute + 16e-6}]

    return [string map [list @HEADER@ $header @NETLIST@ $netlist @KIT@ $kit \
        @SELECTS@ $selects @PRINTS@ $prints @OFFSET@ $drain_offset @CASES@ [expr {[case_count] - 1}] \
        @RELEASE@ $t_release @RELEASE_END@ $release_end @WINDOW@ $t_window @WINDOW_END@ $window_end \
        @MUTE@ $mute @MUTE_END@ $mute_end @STOP@ $stop @VDD@ $vdd @HALF@ [expr {0.5 * $vdd}] @HALF_H@ [expr {0.5 * $vddh}]] \
{elmis model parameters: block operating points, capacitances, window edges and a pedestal

.include @HEADER@
.include @NETLIST@
.include @KIT@

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* the comparator and the logic's input on cmp come first in every deck of a run, so that
* they draw the same mismatch here and in the comparator deck
xcomp int vt ibn_cmp 0 cmp vdd vddh 0 elmis_comp
xcmpload cmp 0 0 vdd vdd cmp_nc sky130_fd_sc_hd__buf_2
vibn ibn_bias ibn_cmp 0

* bench references
iref 0 ibias 1u
rref ibias 0 1g
cref ibias 0 1p
irst 0 irst 11.7n
rrst irst 0 10t
crst irst 0 2p

* cases, one for each step of vcase
* the calibration references stay on in every case, so that no node floats; the element
* currents do not depend on them
vcase case 0 dc 0
.func tri(d) {max(0, 1 - abs(d))}
bcal cal 0 v = v(case) > 15.5 ? 1 : 0
vref_en ref_en_h 0 {vddh}
bpd pd_h 0 v = {vddh}*(1 - v(cal))
belec s_elec_h 0 v = {vddh}*(1 - v(cal))
vdump s_dump_h 0 0
boffset offset 0 v = @OFFSET@*(tri(v(case) - 14) + tri(v(case) - 15))
@SELECTS@
* reset, window start and mute through the logic's output buffer and a level shifter, as in elmis_top
vrst_in rst_a 0 dc {vdd} pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
xbrst rst_a 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_2
xlrst rst_b s_rst_h rst_nc vdd vddh 0 elmis_lshv
vint_in int_a 0 dc 0 pwl(0 0 @WINDOW@ 0 @WINDOW_END@ {vdd})
xbint int_a 0 0 vdd vdd int_b sky130_fd_sc_hd__buf_2
xlint int_b s_int_h int_nc vdd vddh 0 elmis_lshv
vmute_in mute_a 0 dc 0 pwl(0 0 @MUTE@ 0 @MUTE_END@ {vdd})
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
save i(vout) v(x) v(xsink.o) v(vr) v(vt)
dc vcase 0 @CASES@ 1
@PRINTS@
let vr_cal = v(vr)[16]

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
alter vint_in dc = @VDD@
ac lin 1 10k 10k
let result_c_joined = imag(1/v(int))/(2*pi*10k)
print result_c_joined

* one pedestal: reset release, window start, mute 8 clocks later and the comparator's crossing
alter rpath = 1e15
alter iprobe ac = 0
alter vrst_in dc = @VDD@
alter vint_in dc = 0
save v(int) v(s_rst_h) v(s_int_h) v(mute_h) v(vt) v(cmp) i(vibn)
tran 0.2n @STOP@ 0 50n
meas tran t_rst when v(s_rst_h)=@HALF_H@ fall=1
meas tran t_int when v(s_int_h)=@HALF_H@ rise=1
meas tran t_mute when v(mute_h)=@HALF_H@ rise=1
meas tran t_cmp when v(cmp)=@HALF@ rise=1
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
print result_t_rst
print result_t_int
print result_t_mute
print result_t_cmp
print result_v_open
print result_t_open
print result_v_started
print result_t_started
print result_vt_restore
print result_ibn
.endc
.end
}]
}

# comparator with its bias and vt from the block run: static trip by a sweep between two
# limits relative to vt, then the first stage's gain and output noise
proc model::comp_deck {header netlist kit vdd vt ibn low high} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @KIT@ $kit @VT@ $vt @IBN@ $ibn \
        @LOW@ $low @HIGH@ $high @HALF@ [expr {0.5 * $vdd}]] {elmis model parameters: comparator trip point and noise

.include @HEADER@
.include @NETLIST@
.include @KIT@

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* the comparator and the logic's input on cmp come first in every deck of a run, so that
* they draw the same mismatch here and in the blocks deck
xcomp cin inn ibn_cmp 0 cmp vdd vddh 0 elmis_comp
xcmpload cmp 0 0 vdd vdd cmp_nc sky130_fd_sc_hd__buf_2

* bias current and vt as the block run found them while int restores
ibn vddh ibn_cmp @IBN@
vinn inn 0 @VT@
ecin cin inn trip 0 1
vtrip trip 0 dc 0

.control
set num_threads=1
set numdgt=10
save v(cmp) v(xcomp.db)
dc vtrip @LOW@ @HIGH@ 0.2m
meas dc v_static when v(cmp)=@HALF@ rise=1
let result_static = v_static
print result_static

* gain and noise 0.3 mV below the trip: at the trip itself the second stage's transition
* loads the first stage's output, and the noise figure jumps by half from one point to the next
let v_noise = v_static - 0.3m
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
}]
}

# int of the block run's pedestal as the model draws it: from 50 ns into the window, where the
# steps are over, a ramp of irst less the bleed, then of irst after the mute edge
proc model::pedestal_ramp {blocks time} {
    variable irst
    set c_total [result $blocks c_joined]
    set t_mute [result $blocks t_mute]
    set v_mute [expr {[result $blocks v_started] + ($irst - [result $blocks i_out_0]) / $c_total \
        * ($t_mute - [result $blocks t_started])}]
    return [expr {$v_mute + $irst / $c_total * ($time - $t_mute)}]
}

# parameters of the model from the two decks
proc model::derive_parameters {blocks comparator} {
    variable irst
    variable drain_offset
    variable t_release
    variable t_window
    variable window

    set p [dict create irst $irst]

    # element currents into out and X
    set i_bleed [result $blocks i_out_0]
    set x_bleed [result $blocks x_0]
    set g_bleed [expr {([result $blocks i_out_14] / $i_bleed - 1.0) / $drain_offset}]
    set i_all [result $blocks i_out_13]
    set x_all [result $blocks x_13]
    set elements_offset [expr {[result $blocks i_out_15] - [result $blocks i_out_14]}]
    set elements [expr {$i_all - $i_bleed}]
    set g_elements [expr {($elements_offset / $elements - 1.0) / $drain_offset}]
    dict set p i_bleed $i_bleed
    dict set p x_bleed $x_bleed
    dict set p g_bleed $g_bleed
    dict set p i_all $i_all
    dict set p x_all $x_all
    for {set k 0} {$k < 12} {incr k} {
        set x [result $blocks x_[expr {$k + 1}]]
        set current [expr {[result $blocks i_out_[expr {$k + 1}]] - $i_bleed * (1.0 + $g_bleed * ($x - $x_bleed))}]
        if {$current <= 0} {
            error "element $k carries no current ($current A)"
        }
        dict set p i_$k $current
        dict set p x_$k $x
        dict set p g_$k $g_elements
    }

    # node o armed on vrr; below element 8 it moves in proportion to the element current
    set o_bleed [result $blocks o_16]
    dict set p o_arm_bleed $o_bleed
    set i_8 [dict get $p i_8]
    set o_8 [result $blocks o_17]
    for {set k 0} {$k < 12} {incr k} {
        if {$k >= 8} {
            dict set p o_arm_$k [result $blocks o_[expr {$k + 9}]]
        } else {
            dict set p o_arm_$k [expr {$o_bleed + ($o_8 - $o_bleed) * [dict get $p i_$k] / $i_8}]
        }
    }

    # integrating node and references during calibration
    set c_int [result $blocks c_int]
    set c_o [expr {[result $blocks c_joined] - $c_int}]
    if {$c_int <= 0 || $c_o < 0} {
        error "capacitances out of range: c_int $c_int F, c_o $c_o F"
    }
    dict set p c_int $c_int
    dict set p c_o $c_o
    dict set p vr [result $blocks vr_16]
    set vt [result $blocks vt_restore]
    dict set p vt $vt

    # edges through buffer and level shifter, from the middle of each 1 ns source edge
    set t_rst [result $blocks t_rst]
    set t_int [result $blocks t_int]
    dict set p rst_delay [expr {$t_rst - $t_release - 0.5e-9}]
    dict set p switch_delay [expr {$t_int - $t_window - 0.5e-9}]
    dict set p window_err [expr {[result $blocks t_mute] - $t_int - $window}]

    # step of int from vr as the reset opens, less the restore current until just before the
    # window: irst's drop across the closed reset and the switch's own charge
    set rise [expr {$irst * ([result $blocks t_open] - $t_rst) / $c_int}]
    dict set p rst_step [expr {[result $blocks v_open] - [result $blocks vr_16] - $rise}]

    # what the window start moves int by beyond node o's charge: the charge of the steering
    # switches, taken 50 ns into a pedestal window
    set v_open [result $blocks v_open]
    set c_total [expr {$c_int + $c_o}]
    set shared [expr {$c_o * ($o_bleed - $v_open) / $c_total}]
    set drained [expr {($irst - $i_bleed) / $c_total * ([result $blocks t_started] - [result $blocks t_open])}]
    dict set p start_step [expr {[result $blocks v_started] - $v_open - $shared - $drained}]

    # comparator: offset from its static trip, delay from the pedestal's own crossing on int,
    # which takes in what the comparator's switching couples back into int and vt
    set static [result $comparator static]
    set threshold [expr {$vt + $static}]
    set t_mute [result $blocks t_mute]
    set v_mute [pedestal_ramp $blocks $t_mute]
    set t_threshold [expr {$t_mute + ($threshold - $v_mute) * $c_total / $irst}]
    dict set p cmp_offset $static
    dict set p cmp_delay [expr {[result $blocks t_cmp] - $t_threshold}]
    dict set p cmp_noise [expr {[result $comparator onoise] / pow(10.0, [result $comparator gain_db] / 20.0)}]
    return $p
}

# both decks of one run, in the run folder; the comparator deck takes vt and the slope from the first
proc model::block_parameters {directory} {
    set header [spice::setting SIGNOFF_HEADER]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set kit [file join $directory kit_cells.spice]
    spice::write_text $kit [kit_cells [kit_library] {sky130_fd_sc_hd__buf_2}]

    spice::write_text [file join $directory blocks.sp] [blocks_deck $header $netlist $kit [spice::setting SIGNOFF_VDD] [spice::setting SIGNOFF_VDDH]]
    set blocks [read_results [spice::run $directory blocks.sp]]

    # the static trip lies below what the ramp had reached when cmp rose
    set vt [result $blocks vt_restore]
    set high [expr {[pedestal_ramp $blocks [result $blocks t_cmp]] - $vt + 1e-3}]
    set ibn [expr {abs([result $blocks ibn])}]
    spice::write_text [file join $directory comp.sp] \
        [comp_deck $header $netlist $kit [spice::setting SIGNOFF_VDD] $vt $ibn [expr {$high - 14e-3}] $high]
    set comparator [read_results [spice::run $directory comp.sp]]

    return [derive_parameters $blocks $comparator]
}

proc model::parameter_order {} {
    set names {irst c_int c_o vr vt rst_step start_step rst_delay switch_delay window_err cmp_offset cmp_delay cmp_noise
        i_bleed x_bleed g_bleed o_arm_bleed i_all x_all}
    foreach prefix {i x g o_arm} {
        for {set k 0} {$k < 12} {incr k} {
            lappend names ${prefix}_$k
        }
    }
    return $names
}

proc model::write_parameters {path parameters first_line} {
    set text "# $first_line\n"
    foreach name [parameter_order] {
        if {![dict exists $parameters $name]} {
            error "parameter $name was not derived"
        }
        append text [format "%s %.10g\n" $name [dict get $parameters $name]]
    }
    spice::write_text $path $text
}

# the same parameters with the design currents, no comparator noise
proc model::nominal_parameters {parameters} {
    variable design_currents
    variable design_bleed
    set nominal $parameters
    set total $design_bleed
    for {set k 0} {$k < 12} {incr k} {
        set current [lindex $design_currents $k]
        dict set nominal i_$k $current
        set total [expr {$total + $current}]
    }
    dict set nominal i_bleed $design_bleed
    dict set nominal i_all $total
    dict set nominal cmp_noise 0
    return $nominal
}

# elements scaled by a factor, the bleed kept
proc model::scaled_elements {parameters factor} {
    set scaled $parameters
    for {set k 0} {$k < 12} {incr k} {
        dict set scaled i_$k [expr {[dict get $parameters i_$k] * $factor}]
    }
    set i_bleed [dict get $parameters i_bleed]
    dict set scaled i_all [expr {$i_bleed + ([dict get $parameters i_all] - $i_bleed) * $factor}]
    return $scaled
}

proc model::testbench {} {
    variable root
    set vvp [file join $root build model elmis_model_tb.vvp]
    if {![file exists $vvp]} {
        error "$vvp is missing (make model builds it)"
    }
    return $vvp
}

# one run of the model's testbench; its output is kept beside the parameter file
proc model::run_model {directory name parameters nominal arguments} {
    set params [file join $directory $name.params]
    set nominal_params [file join $directory $name.nominal.params]
    write_parameters $params $parameters "written by tb/model_lib.tcl from the block simulations of this run"
    write_parameters $nominal_params $nominal "written by tb/model_lib.tcl: the block parameters with the design currents"
    set log [file join $directory $name.log]
    set status [catch {exec vvp -n [testbench] +params=$params +nominal=$nominal_params {*}$arguments >& $log} message]
    set text [spice::read_text $log]
    if {$status || [regexp -line {^(FATAL|ERROR|VVP error)} $text]} {
        error "the model run $name failed (see $log): $message"
    }
    return [read_figures $text]
}

# the 16 codes of the levels row
proc model::codes {} {
    return {1 12 13 22 23 39 40 69 70 120 121 128 190 191 254 255}
}

# levels, stored values and calibration time that the system deck prints
proc model::read_system {text} {
    set system [dict create levels {} stored {}]
    foreach line [split $text \n] {
        foreach {pattern key} {{^level_(\d+) = (.*)$} levels {^stored_(\d+) = (.*)$} stored} {
            if {[regexp $pattern $line -> index value]} {
                if {![string is double -strict $value]} {
                    error "the transistors' $key $index is not a number: '$value'"
                }
                dict set system $key $index $value
            }
        }
        if {[regexp {^cal_time_us = (.*)$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "the transistors' calibration time is not a number: '$value'"
            }
            dict set system cal_time_us $value
        }
    }
    if {![dict exists $system cal_time_us]} {
        error "the transistors printed no calibration time"
    }
    return $system
}

# transistor level less the model's at each code, and the largest of their magnitudes
proc model::level_differences {transistor figures} {
    set largest 0.0
    set differences {}
    foreach code [codes] {
        if {![dict exists $transistor $code]} {
            error "the transistors printed no level $code"
        }
        set difference [expr {[dict get $transistor $code] - [figure $figures level_$code]}]
        lappend differences $code $difference
        set largest [expr {max($largest, abs($difference))}]
    }
    return [list $largest $differences]
}
