#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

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

    # the whole circuit on transistors
    set paths [list [spice::setting SIGNOFF_HEADER] [spice::setting SIGNOFF_NETLIST] \
        [file join $directory kit_cells.spice] [file join $directory ctrl.inc]]
    model::place_deck $directory agree_system.sp [model::include_lines $paths]
    set log [spice::run $directory agree_system.sp]
    if {[model::result [model::read_results $log] err] != 0} {
        error "the transistor calibration ended with err"
    }
    set system [model::read_system $log]

    # the model on its own calibration; the transistors are noiseless in a transient, so the
    # model runs without its noise
    set nominal [model::nominal_parameters $parameters]
    set levels [model::run_model $directory agree $parameters $nominal [list +codes=agree +noise=0]]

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

    # weights from the analog crossing times, without the count's quantization
    set transistor_weights [model::analog_weights [dict get $system analog]]
    set model_weights [model::analog_weights [model::model_counts $levels]]
    lassign [model::weight_differences $transistor_weights $model_weights] largest differences
    foreach {key difference} $differences {
        print_figure transistor_weight_$key [dict get $transistor_weights $key]
        print_figure model_weight_$key [dict get $model_weights $key]
    }
    print_figure weight_diff_counts $largest

    # the model searching on the transistors' stored weights, which leaves the element currents
    # and their dependence on X
    set transistor_eighths [model::stored_eighths [dict get $system stored]]
    set weights_file [file join $directory transistor_weights.txt]
    model::write_weights $weights_file $transistor_eighths
    set same [model::run_model $directory same_weights $parameters $nominal [list +codes=agree +noise=0 +weights=$weights_file]]
    for {set index 0} {$index < 14} {incr index} {
        if {[model::figure $same stored_$index] != [dict get $system stored $index]} {
            error "the model did not take the transistors' stored value $index"
        }
    }
    lassign [model::level_differences [dict get $system levels] $same] largest differences
    print_figure same_weights_lsb $largest
    foreach {code difference} $differences {
        print_figure same_diff_$code $difference
    }

    # codes where the two calibrations chose different sets, with the margin of the decision
    # that differs on each side's own weights, in counts
    set model_stored [dict create]
    set transistor_sets [dict create]
    set model_sets [dict create]
    for {set index 0} {$index < 14} {incr index} {
        dict set model_stored $index [model::figure $levels stored_$index]
    }
    foreach code [model::codes] {
        dict set transistor_sets $code [model::figure $same set_$code]
        dict set model_sets $code [model::figure $levels set_$code]
    }
    set flips [model::flipped_codes [model::codes] $transistor_eighths $transistor_sets \
        [model::stored_eighths $model_stored] $model_sets]
    print_figure flipped_codes [llength $flips]
    foreach flip $flips {
        lassign $flip code element transistor_margin model_margin
        print_figure flip_${code}_element $element
        print_figure flip_${code}_transistor_counts $transistor_margin
        print_figure flip_${code}_model_counts $model_margin
    }
}

if {[catch main message]} {
    puts stderr "agree bench: $message"
    exit 1
}
