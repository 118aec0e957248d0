# procedures shared by tb/model.tcl and tb/agree.tcl
source [file join [file dirname [file normalize [info script]]] spice_lib.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the bench restore current, which defines the LSB
    variable irst 11.7e-9

    # design currents of the element table, in A, and the bleed of two 6 nA units
    variable design_currents {6.0e-9 10.5e-9 18.4e-9 32.2e-9 56.3e-9 98.5e-9 172e-9 302e-9 528e-9 924e-9 1617e-9 2830e-9}
    variable design_bleed 12e-9

    # drain offset of the conductance cases and edges of the transients, as in tb/model_blocks.sp
    variable drain_offset 0.02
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

# decks of tb/ are copied into the run folder with $ROOT replaced, as signoff does with its own
# decks, and each reads the run's own files through an include file written beside it
proc model::place_deck {directory deck lines} {
    variable root
    set text [spice::read_text [file join $root tb $deck]]
    spice::write_text [file join $directory $deck] [string map [list {$ROOT} $root] $text]
    spice::write_text [file join $directory [file rootname $deck].inc] [join $lines \n]\n
}

proc model::include_lines {paths} {
    set lines {}
    foreach path $paths {
        lappend lines ".include $path"
    }
    return $lines
}

# elements whose windows the blocks deck simulates, and the vcase step of each
proc model::window_elements {} {
    return {8 9 10 11}
}

proc model::window_case {element} {
    return [expr {$element + 9}]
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

    # node o armed on vrr; below the windowed elements it moves in proportion to the element current
    set o_bleed [result $blocks o_16]
    dict set p o_arm_bleed $o_bleed
    set first [lindex [window_elements] 0]
    set i_first [dict get $p i_$first]
    set o_first [result $blocks o_[window_case $first]]
    for {set k 0} {$k < 12} {incr k} {
        if {$k in [window_elements]} {
            dict set p o_arm_$k [result $blocks o_[window_case $k]]
        } else {
            dict set p o_arm_$k [expr {$o_bleed + ($o_first - $o_bleed) * [dict get $p i_$k] / $i_first}]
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

    # the second pedestal sets the phase of every crossing
    set shift [expr {[result $blocks t_cmp_second] - [result $blocks t_mute_second] - [result $blocks t_cmp] + $t_mute}]
    dict set p cmp_delay [expr {[dict get $p cmp_delay] + $shift}]
    dict set p cmp_noise [expr {[result $comparator onoise] / pow(10.0, [result $comparator gain_db] / 20.0)}]

    # Window currents: a windowed element drains int and o in the model with the charge that its
    # window took beyond the pedestal's, less what node o brings from its arm level, over the
    # model's window. The other elements drain their dc current.
    set pedestal [expr {[result $blocks window_cross_16] - [result $blocks window_start_16]}]
    set duration [expr {$window + [dict get $p window_err]}]
    for {set k 0} {$k < 12} {incr k} {
        if {$k in [window_elements]} {
            set case [window_case $k]
            set charge [expr {$irst * ([result $blocks window_cross_$case] - [result $blocks window_start_$case] - $pedestal)}]
            set arm [expr {$c_o * ($o_bleed - [dict get $p o_arm_$k])}]
            dict set p window_charge_$k $charge
            dict set p i_window_$k [expr {($charge - $arm) / $duration}]
        } else {
            dict set p i_window_$k [dict get $p i_$k]
        }
        if {[dict get $p i_window_$k] <= 0} {
            error "element $k drains no charge in its window"
        }
    }
    return $p
}

# both decks of one run, in the run folder; the comparator deck takes vt and the slope from the
# first
proc model::block_parameters {directory} {
    set header [spice::setting SIGNOFF_HEADER]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set kit [file join $directory kit_cells.spice]
    spice::write_text $kit [kit_cells [kit_library] {sky130_fd_sc_hd__buf_2}]

    set includes [include_lines [list $header $netlist $kit]]

    place_deck $directory model_blocks.sp $includes
    set blocks [read_results [spice::run $directory model_blocks.sp]]

    # the static trip lies below what the ramp had reached when cmp rose; the deck sweeps 14 mV
    set vt [result $blocks vt_restore]
    set low [expr {[pedestal_ramp $blocks [result $blocks t_cmp]] - $vt + 1e-3 - 14e-3}]
    set ibn [expr {abs([result $blocks ibn])}]
    set values [list [format ".param comp_vt = %.12g" $vt] [format ".param comp_ibn = %.12g" $ibn] \
        [format ".param sweep_low = %.12g" $low] [format ".csparam sweep_low = %.12g" $low]]
    place_deck $directory model_comp.sp [concat $includes $values]
    set comparator [read_results [spice::run $directory model_comp.sp]]

    return [derive_parameters $blocks $comparator]
}

# a window's charge against its element's dc current over 8 clocks, in percent
proc model::window_gain_pct {parameters element} {
    variable window
    foreach name [list window_charge_$element i_$element] {
        if {![dict exists $parameters $name]} {
            error "no $name for the window gain of element $element"
        }
    }
    return [expr {([dict get $parameters window_charge_$element] / ([dict get $parameters i_$element] * $window) - 1.0) * 100.0}]
}

proc model::parameter_order {} {
    set names {irst c_int c_o vr vt rst_step start_step rst_delay switch_delay window_err cmp_offset cmp_delay cmp_noise
        i_bleed x_bleed g_bleed o_arm_bleed i_all x_all}
    foreach prefix {i x g o_arm i_window} {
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
    for {set k 0} {$k < 12} {incr k} {
        dict set nominal i_window_$k [lindex $design_currents $k]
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
        dict set scaled i_window_$k [expr {[dict get $parameters i_window_$k] * $factor}]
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

# levels, stored values, analog counts and calibration time that the system deck prints
proc model::read_system {text} {
    set system [dict create levels {} stored {} analog {}]
    foreach line [split $text \n] {
        foreach {pattern key} {{^level_(\d+) = (.*)$} levels {^stored_(\d+) = (.*)$} stored {^analog_count_(\d+) = (.*)$} analog} {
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

# Weights in counts from the analog counts of one calibration (index 0 is the discarded
# pedestal, 1 to 8 the pedestals, 9 the 16-clock pedestal and 10 + k element k), taken against
# the pedestals' mean as the logic takes them: elements 0 to 11 and the bleed.
proc model::analog_weights {counts} {
    for {set n 0} {$n < 22} {incr n} {
        if {![dict exists $counts $n]} {
            error "no analog count $n"
        }
        if {![string is double -strict [dict get $counts $n]]} {
            error "analog count $n is not a number: '[dict get $counts $n]'"
        }
    }
    set pedestal 0.0
    for {set n 1} {$n <= 8} {incr n} {
        set pedestal [expr {$pedestal + [dict get $counts $n] / 8.0}]
    }
    set weights [dict create]
    for {set k 0} {$k < 12} {incr k} {
        dict set weights $k [expr {[dict get $counts [expr {10 + $k}]] - $pedestal}]
    }
    dict set weights bleed [expr {[dict get $counts 9] - $pedestal}]
    return $weights
}

# analog counts that the model's testbench prints, as a dict by index
proc model::model_counts {figures} {
    set counts [dict create]
    dict for {name value} $figures {
        if {[regexp {^analog_count_(\d+)$} $name -> n]} {
            dict set counts $n $value
        }
    }
    return $counts
}

# transistor weight less the model's for each element and the bleed, and the largest magnitude
proc model::weight_differences {transistor model} {
    set largest 0.0
    set differences {}
    foreach key [concat [lsort -integer [lsearch -all -inline -not [dict keys $transistor] bleed]] bleed] {
        if {![dict exists $model $key]} {
            error "the model has no weight $key"
        }
        set difference [expr {[dict get $transistor $key] - [dict get $model $key]}]
        lappend differences $key $difference
        set largest [expr {max($largest, abs($difference))}]
    }
    if {[llength $differences] != 26} {
        error "weights of 12 elements and the bleed are needed, not [expr {[llength $differences] / 2}]"
    }
    return [list $largest $differences]
}

# Stored values read back as integer counts, turned into the eighths of a count that the
# logic holds: a weight is eight times a crossing count less the pedestal sum, so its fraction
# is that of the negated pedestal sum.
proc model::stored_eighths {stored} {
    for {set index 0} {$index < 14} {incr index} {
        if {![dict exists $stored $index] || ![string is integer -strict [dict get $stored $index]]} {
            error "stored value $index is missing or not an integer"
        }
    }
    set pedestal [dict get $stored 12]
    if {$pedestal < 0 || $pedestal >= 16383} {
        error "pedestal sum $pedestal is out of range"
    }
    set fraction [expr {(-$pedestal) % 8}]
    set eighths [dict create pedestal_sum $pedestal bleed_weight [expr {8 * [dict get $stored 13] + $fraction}]]
    for {set k 0} {$k < 12} {incr k} {
        dict set eighths weight_$k [expr {8 * [dict get $stored $k] + $fraction}]
    }
    return $eighths
}

proc model::write_weights {path eighths} {
    set text "# stored weights in eighths of a count, written by tb/model_lib.tcl\n"
    foreach name [concat [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {string cat weight_ $k}] bleed_weight pedestal_sum] {
        append text "$name [dict get $eighths $name]\n"
    }
    spice::write_text $path $text
}

# The search's decision on element k for one code: the target less the sum of the kept
# elements above k and the weight of k, in counts. The search keeps k when this is not negative.
proc model::decision_margin {eighths code set element} {
    set target [expr {256 * $code - [dict get $eighths bleed_weight] + ([dict get $eighths weight_0] >> 1)}]
    if {$target < 0} {
        set target 0
    }
    set sum 0
    for {set k 11} {$k > $element} {incr k -1} {
        if {($set >> $k) & 1} {
            incr sum [dict get $eighths weight_$k]
        }
    }
    return [expr {($target - $sum - [dict get $eighths weight_$element]) / 8.0}]
}

# Codes whose sets differ between two searches, each with the highest element that differs
# and the margin of that decision on either side's own weights. A margin whose sign does not
# match its side's decision means the weights and the sets do not belong together.
proc model::flipped_codes {codes transistor_eighths transistor_sets model_eighths model_sets} {
    set flips {}
    foreach code $codes {
        foreach sets [list $transistor_sets $model_sets] {
            if {![dict exists $sets $code] || ![string is integer -strict [dict get $sets $code]]} {
                error "no set for code $code"
            }
        }
        set transistor_set [dict get $transistor_sets $code]
        set model_set [dict get $model_sets $code]
        if {$transistor_set == $model_set} {
            continue
        }
        set element 11
        while {((($transistor_set ^ $model_set) >> $element) & 1) == 0} {
            incr element -1
        }
        set margins {}
        foreach eighths [list $transistor_eighths $model_eighths] set [list $transistor_set $model_set] {
            set margin [decision_margin $eighths $code $set $element]
            if {(($set >> $element) & 1) != ($margin >= 0)} {
                error "code $code: the set does not follow from the weights at element $element"
            }
            lappend margins $margin
        }
        lappend flips [list $code $element {*}$margins]
    }
    return $flips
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
