#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

proc print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {} {
    set directory [spice::setting SIGNOFF_DIR]
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }

    set parameters [model::block_parameters $directory]
    set nominal [model::nominal_parameters $parameters]

    # every level after one calibration, and the same search on the nominal weights
    set levels [model::run_model $directory levels $parameters $nominal [list +codes=all +seed=$seed]]

    # crossing phase swept over a half clock in steps of the pedestal fraction, noise off
    set phase [model::run_model $directory phase $parameters $nominal [list +codes=phase +phase_steps=8 +noise=0]]

    # a 3 sigma comparator offset of 15 mV with every element 10 % high
    set stressed [dict replace [model::scaled_elements $parameters 1.1] cmp_offset 0.015]
    set stress [model::run_model $directory stress $stressed [model::nominal_parameters $stressed] \
        [list +codes=none +seed=$seed]]

    # node o armed on its dump node at vddh instead of vrr
    set dumped $parameters
    set vddh [spice::setting SIGNOFF_VDDH]
    foreach name [dict keys $parameters o_arm_*] {
        dict set dumped $name $vddh
    }
    set dump [model::run_model $directory dump $dumped [model::nominal_parameters $dumped] [list +codes=none +seed=$seed]]

    print_figure yield_pct [model::figure $levels yield_pct]
    print_figure worst_lsb [model::figure $levels worst_lsb]
    print_figure cal_time_us [model::figure $levels cal_time_us]
    print_figure cal_err [model::figure $levels err]
    print_figure inl_uncal_lsb [model::figure $levels inl_uncal_lsb]
    print_figure phase_err_lsb [model::figure $phase worst_lsb]
    print_figure cal_time_stress_us [model::figure $stress cal_time_us]
    print_figure stress_err [model::figure $stress err]
    print_figure window_step_mv [model::figure $levels window_step_mv]
    print_figure vt_margin_mv [model::figure $levels vt_margin_mv]
    print_figure window_step_dump_mv [model::figure $dump window_step_mv]
    print_figure vt_margin_dump_mv [model::figure $dump vt_margin_mv]
    print_figure dump_err [model::figure $dump err]

    # parameters behind the figures
    set lsb [expr {2.0 * [dict get $parameters irst]}]
    set elements 0.0
    for {set k 0} {$k < 12} {incr k} {
        set elements [expr {$elements + [dict get $parameters i_$k]}]
    }
    set sum [expr {[dict get $parameters i_bleed] + $elements}]
    print_figure superposition_lsb [expr {([dict get $parameters i_all] - $sum) / $lsb}]
    print_figure elements_lsb [expr {$elements / $lsb}]
    print_figure c_int_pf [expr {[dict get $parameters c_int] * 1e12}]
    print_figure c_o_ff [expr {[dict get $parameters c_o] * 1e15}]
    print_figure window_err_ns [expr {[dict get $parameters window_err] * 1e9}]
    print_figure rst_step_mv [expr {[dict get $parameters rst_step] * 1e3}]
    print_figure start_step_mv [expr {[dict get $parameters start_step] * 1e3}]
    print_figure cmp_offset_mv [expr {[dict get $parameters cmp_offset] * 1e3}]
    print_figure cmp_delay_ns [expr {[dict get $parameters cmp_delay] * 1e9}]
    print_figure cmp_noise_uv [expr {[dict get $parameters cmp_noise] * 1e6}]

    # gain of each simulated window: its charge against the element's dc current times 8 clocks
    set largest 0.0
    foreach k [model::window_elements] {
        set gain [model::window_gain_pct $parameters $k]
        print_figure gain_pct_$k $gain
        set largest [expr {max($largest, abs($gain))}]
    }
    print_figure gain_err_pct $largest
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
