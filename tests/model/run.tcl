#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tb model_lib.tcl]

set cases [file join $root tests cases model]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test.[pid]]
file mkdir $work

set failures 0
set checks 0

proc check {name condition {detail ""}} {
    global failures checks
    incr checks
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass $name"
    } else {
        incr failures
        puts "FAIL $name $detail"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# tcl procedures

set results [model::read_results [spice::read_text [file join $cases results.log]]]
check read_results_values {[dict get $results i_out_0] == 1.1785606740e-08 && [dict get $results t_int] == 2.1016980000e-06}
check read_results_only_results {[dict size $results] == 4} "read [dict keys $results]"
check read_results_garbled {[fails {model::read_results [spice::read_text [file join $cases results_garbled.log]]}]}
check read_results_twice {[fails {model::read_results [spice::read_text [file join $cases results_twice.log]]}]}
check result_missing {[fails {model::result $results c_joined}]}

check read_figures_values {[dict get [model::read_figures "cal_time_us = 784.950\nerr = 0\nnote here\n"] cal_time_us] == 784.95}
check read_figures_garbled {[fails {model::read_figures "yield_pct = 9x5\n"}]}
check figure_missing {[fails {model::figure [model::read_figures "err = 0\n"] yield_pct}]}

set cells [model::kit_cells [file join $cases cells.spice] {second}]
check kit_cells_copy {[string match ".subckt second a b c*r2 b c 2k*.ends second*" $cells] && ![string match "*first*" $cells]}
check kit_cells_missing {[fails {model::kit_cells [file join $cases cells.spice] {second third}}]}
check kit_cells_kit {[string match ".subckt sky130_fd_sc_hd__buf_2 *.ends*" [model::kit_cells [model::kit_library] {sky130_fd_sc_hd__buf_2}]]}

# a deck of tb/ in a run folder, with $ROOT replaced and its include file beside it
set placed [file join $work placed]
file mkdir $placed
model::place_deck $placed agree_system.sp [model::include_lines {a.spice b.spice}]
set text [spice::read_text [file join $placed agree_system.sp]]
check place_deck {![string match {*$ROOT*} $text] && [string match "*.include $root/tb/system_stim.inc*" $text] \
    && [spice::read_text [file join $placed agree_system.inc]] eq ".include a.spice\n.include b.spice\n"}
check place_deck_missing {[fails {model::place_deck $placed none.sp {}}]}

file copy -force [file join $cases good.sp] [file join $cases broken.sp] $work
check run_ngspice_good {[dict get [model::read_results [spice::run $work good.sp]] a] == 1.5}
check run_ngspice_broken {[fails {spice::run $work broken.sp}]}
check run_ngspice_missing {[fails {spice::run $work none.sp}]}

# the system deck's levels against the model's, the largest difference first and last
set system [model::read_system [spice::read_text [file join $cases system.log]]]
check read_system_values {[dict get $system cal_time_us] == 778.303 && [dict get $system stored 11] == 4109 \
    && [dict get $system levels 255] == 255.01 && [dict size [dict get $system levels]] == 16}
check read_system_garbled {[fails {model::read_system [spice::read_text [file join $cases system_garbled.log]]}]}
check read_system_counts {[dict size [dict get $system analog]] == 22 && [dict get $system analog 0] == 198.781 \
    && [dict get $system analog 21] == 4172.11}
check read_system_count_garbled {[fails {model::read_system "cal_time_us = 1\nanalog_count_3 = 12..5\n"}]}
check read_system_no_time {[fails {model::read_system "level_1 = 1.0\n"}]}
proc model_levels {changes} {
    set figures [dict create]
    foreach code [model::codes] {
        dict set figures level_$code $code
    }
    foreach {code value} $changes {
        dict set figures level_$code $value
    }
    return $figures
}
lassign [model::level_differences [dict get $system levels] [model_levels {1 1.31 255 255.2}]] largest differences
check differences_first {[near $largest 0.30 1e-9] && [near [dict get $differences 1] -0.30 1e-9] && [near [dict get $differences 255] -0.19 1e-9]}
lassign [model::level_differences [dict get $system levels] [model_levels {1 1.2 255 254.61}]] largest differences
check differences_last {[near $largest 0.40 1e-9] && [near [dict get $differences 255] 0.40 1e-9]}
check differences_missing {[fails {model::level_differences [dict get [model::read_system [spice::read_text [file join $cases system_short.log]]] levels] [model_levels {}]}]}
# analog weights of the system log: the pedestals' mean is 198.221625
set transistor_weights [model::analog_weights [dict get $system analog]]
check analog_weights {[near [dict get $transistor_weights 0] [expr {204.894 - 198.221625}] 1e-6] \
    && [near [dict get $transistor_weights 11] [expr {4172.11 - 198.221625}] 1e-6] \
    && [near [dict get $transistor_weights bleed] [expr {213.152 - 198.221625}] 1e-6]}
check analog_weights_missing {[fails {model::analog_weights [dict remove [dict get $system analog] 13]}]}
check analog_weights_garbled {[fails {model::analog_weights [dict replace [dict get $system analog] 4 "19x"]}]}
check model_counts {[dict get [model::model_counts [dict create analog_count_3 5.5 level_1 1.0 analog_count_12 7]] 12] == 7 \
    && [dict size [model::model_counts [dict create analog_count_3 5.5 level_1 1.0]]] == 1}

# the largest weight difference, at element 0 and at the bleed
proc shifted {weights key amount} {
    dict set weights $key [expr {[dict get $weights $key] + $amount}]
    return $weights
}
lassign [model::weight_differences $transistor_weights [shifted [shifted $transistor_weights 0 0.7] bleed -0.2]] largest differences
check weight_differences_first {[near $largest 0.7 1e-9] && [near [dict get $differences 0] -0.7 1e-9] && [near [dict get $differences bleed] 0.2 1e-9]}
lassign [model::weight_differences $transistor_weights [shifted [shifted $transistor_weights 0 0.2] bleed -0.9]] largest differences
check weight_differences_last {[near $largest 0.9 1e-9] && [lindex $differences end-1] eq "bleed"}
check weight_differences_missing {[fails {model::weight_differences $transistor_weights [dict remove $transistor_weights 5]}]}
check weight_differences_short {[fails {model::weight_differences [dict remove $transistor_weights 5] $transistor_weights}]}

# stored values in eighths: the pedestal sum 1382 leaves a fraction of 2 on every weight
set eighths [model::stored_eighths [dict get $system stored]]
check stored_eighths {[dict get $eighths weight_0] == 66 && [dict get $eighths weight_11] == 32874 \
    && [dict get $eighths bleed_weight] == 130 && [dict get $eighths pedestal_sum] == 1382}
check stored_eighths_missing {[fails {model::stored_eighths [dict remove [dict get $system stored] 12]}]}
check stored_eighths_garbled {[fails {model::stored_eighths [dict replace [dict get $system stored] 3 42.5]}]}
check stored_eighths_range {[fails {model::stored_eighths [dict replace [dict get $system stored] 12 16383]}]}

# binary weights of 2^(k+1) counts and a bleed of one count; code 5 has a target of 160 counts
set binary [dict create pedestal_sum 1600 bleed_weight 8]
for {set k 0} {$k < 12} {incr k} {
    dict set binary weight_$k [expr {8 << ($k + 1)}]
}
check decision_margin {[model::decision_margin $binary 5 0x50 5] == -32.0 && [model::decision_margin $binary 5 0x50 4] == 0.0 \
    && [model::decision_margin $binary 0 0 0] == -2.0}

# element 4 one count larger on the transistors drops it from code 5 there, which the search
# makes up with elements 3 to 0
set larger [dict replace $binary weight_4 [expr {8 * 33}]]
set flips [model::flipped_codes {5 6} $larger [dict create 5 79 6 80] $binary [dict create 5 80 6 80]]
check flipped_codes {[llength $flips] == 1 && [lindex $flips 0] eq {5 4 -1.0 0.0}} "flips $flips"
check flipped_codes_none {[llength [model::flipped_codes {5} $binary [dict create 5 80] $binary [dict create 5 80]]] == 0}
check flipped_codes_wrong_set {[fails {model::flipped_codes {5} $larger [dict create 5 80] $binary [dict create 5 79]}]}
check flipped_codes_missing {[fails {model::flipped_codes {5 6} $larger [dict create 5 79] $binary [dict create 5 80 6 80]}]}

check differences_model_missing {[fails {model::level_differences [dict get $system levels] [dict remove [model_levels {}] level_128]}]}

# block results with round numbers, and what each parameter must come to by hand
proc known_blocks {} {
    set blocks [dict create i_out_0 10e-9 x_0 0.5 i_out_14 10.2e-9]
    set elements 0.0
    for {set k 0} {$k < 12} {incr k} {
        set current [expr {10e-9 + ($k + 1) * 100e-9}]
        dict set blocks i_out_[expr {$k + 1}] $current
        dict set blocks x_[expr {$k + 1}] 0.499
        set elements [expr {$elements + ($k + 1) * 100e-9}]
    }
    dict set blocks i_out_13 [expr {10e-9 + $elements}]
    dict set blocks x_13 0.498
    dict set blocks i_out_15 [expr {10.2e-9 + $elements * 1.01}]
    foreach {n o} {16 2.30 17 2.29 18 2.28 19 2.27 20 2.25} {
        dict set blocks o_$n $o
    }
    dict set blocks vr_16 2.2
    dict set blocks vt_16 2.23
    dict set blocks c_int 3e-12
    dict set blocks c_joined 3.012e-12
    dict set blocks t_rst 2.0015e-6
    dict set blocks t_int 2.1025e-6
    dict set blocks t_mute 2.9030e-6
    dict set blocks v_open 2.2013
    dict set blocks t_open 2.1005e-6
    dict set blocks v_started 2.2033
    dict set blocks t_started 2.1525e-6
    dict set blocks vt_restore 2.228
    dict set blocks t_cmp 10e-6
    # second pedestal at the first one's phase
    dict set blocks t_mute_second 20e-6
    dict set blocks t_cmp_second [expr {20e-6 + 10e-6 - 2.9030e-6}]
    # pedestal window 9 us to the crossing; elements 8 to 11 (cases 17 to 20) 62, 80, 100 and 120 us more
    dict set blocks window_start_16 2.1025e-6
    dict set blocks window_cross_16 11.1025e-6
    foreach {n extra} {17 62e-6 18 80e-6 19 100e-6 20 120e-6} {
        dict set blocks window_start_$n 2.1020e-6
        dict set blocks window_cross_$n [expr {11.1020e-6 + $extra}]
    }
    return $blocks
}

set comparator [dict create static -0.5e-3 gain_db 40 onoise 5e-3]
set derived [model::derive_parameters [known_blocks] $comparator]
check derive_bleed {[near [dict get $derived i_bleed] 10e-9 1e-18] && [near [dict get $derived g_bleed] 1.0 1e-9]}
check derive_element {[near [dict get $derived i_4] 500.01e-9 1e-15] && [near [dict get $derived i_11] 1200.01e-9 1e-15]} \
    "i_4 [dict get $derived i_4]"
check derive_conductance {[near [dict get $derived g_7] 0.5 1e-9]}
check derive_drain {[dict get $derived x_0] == 0.499 && [dict get $derived x_all] == 0.498}
check derive_arm {[near [dict get $derived o_arm_9] 2.28 1e-12] && [near [dict get $derived o_arm_3] [expr {2.30 - 0.01 * 400.01 / 900.01}] 1e-12]}
check derive_capacitance {[near [dict get $derived c_o] 12e-15 1e-20]}
check derive_edges {[near [dict get $derived rst_delay] 1e-9 1e-15] && [near [dict get $derived switch_delay] 2e-9 1e-15] \
    && [near [dict get $derived window_err] 0.5e-9 1e-15]}
check derive_reset_step {[near [dict get $derived rst_step] 0.9139e-3 1e-8]} "rst_step [dict get $derived rst_step]"
check derive_start_step {[near [dict get $derived start_step] 1.57742e-3 1e-8]} "start_step [dict get $derived start_step]"
# the pedestal reaches 2.2037236 V at the mute edge and vt less 0.5 mV at 9.0239017 us
check derive_comparator {[dict get $derived vt] == 2.228 && [near [dict get $derived cmp_offset] -0.5e-3 1e-12] \
    && [near [dict get $derived cmp_delay] 0.9760983e-6 1e-12] \
    && [near [dict get $derived cmp_noise] 50e-6 1e-12]} "delay [dict get $derived cmp_delay]"
# element 8: 62 us of irst is 725.4 fC, o's arm brings 12 fF times 10 mV, over a window of 800.5 ns
check derive_window {[near [dict get $derived window_charge_8] 725.4e-15 1e-20] \
    && [near [dict get $derived i_window_8] [expr {(725.4e-15 - 0.12e-15) / 800.5e-9}] 1e-16] \
    && [near [dict get $derived i_window_11] [expr {(1404e-15 - 0.6e-15) / 800.5e-9}] 1e-16]} \
    "i_window_8 [dict get $derived i_window_8]"
check derive_window_dc {[dict get $derived i_window_7] == [dict get $derived i_7] && ![dict exists $derived window_charge_7]}
check window_gain {[near [model::window_gain_pct $derived 8] [expr {(725.4e-15 / (900.01e-9 * 0.8e-6) - 1) * 100}] 1e-9]}
check window_gain_missing {[fails {model::window_gain_pct $derived 7}]}
check derive_window_missing {[fails {model::derive_parameters [dict remove [known_blocks] window_cross_19] $comparator}]}
check derive_window_empty {[fails {model::derive_parameters [dict replace [known_blocks] window_cross_18 11.1e-6] $comparator}]}
# a second pedestal crossing 25 ns earlier after its mute edge moves the comparator delay with it
set second [model::derive_parameters [dict replace [known_blocks] t_cmp_second [expr {20e-6 + 10e-6 - 2.9030e-6 - 25e-9}]] $comparator]
check derive_second_pedestal {[near [expr {[dict get $second cmp_delay] - [dict get $derived cmp_delay]}] -25e-9 1e-15]}
check derive_second_missing {[fails {model::derive_parameters [dict remove [known_blocks] t_cmp_second] $comparator}]}
check derive_missing {[fails {model::derive_parameters [dict remove [known_blocks] c_joined] $comparator}]}
check derive_no_current {[fails {model::derive_parameters [dict replace [known_blocks] i_out_3 5e-9] $comparator}]}

# model against hand results

set vvp_check [file join $root build model model_check_tb.vvp]

# exact binary elements from LSB/16 and no error anywhere: every weight is 2^(k+1) counts
proc binary_parameters {} {
    set lsb [expr {2 * 11.7e-9}]
    set p [dict create irst 11.7e-9 c_int 3e-12 c_o 0 vr 2.0 vt 2.03 rst_step 0 start_step 0 \
        rst_delay 0 switch_delay 0 window_err 0 cmp_offset 0 cmp_delay 13e-9 cmp_noise 0 \
        i_bleed [expr {$lsb / 32}] x_bleed 0.5 g_bleed 0 o_arm_bleed 2.0 x_all 0.5]
    set total [dict get $p i_bleed]
    for {set k 0} {$k < 12} {incr k} {
        set current [expr {$lsb * pow(2, $k - 4)}]
        dict set p i_$k $current
        dict set p x_$k 0.5
        dict set p g_$k 0
        dict set p o_arm_$k 2.0
        dict set p i_window_$k $current
        set total [expr {$total + $current}]
    }
    dict set p i_all $total
    return $p
}

proc run_check {name parameters args} {
    global work vvp_check
    set path [file join $work $name.params]
    model::write_parameters $path $parameters "test parameters"
    set log [file join $work $name.log]
    if {[catch {exec vvp -n $vvp_check +params=$path {*}$args >& $log}] || [regexp -line {^FATAL} [spice::read_text $log]]} {
        error "model check $name failed, see $log"
    }
    return [model::read_figures [spice::read_text $log]]
}

proc weights_match {figures irst window} {
    set parameters [binary_parameters]
    for {set k 0} {$k < 12} {incr k} {
        set expected [expr {16 * [dict get $parameters i_$k] / $irst * $window}]
        if {abs([dict get $figures weight_$k] - $expected) > 1.0} {
            return 0
        }
    }
    return 1
}

set base [run_check base [binary_parameters]]
check model_binary_weights {[dict get $base err] == 0 && [weights_match $base 11.7e-9 1.0]}
check model_binary_bleed {[dict get $base bleed_weight] == 1}
check model_idle_out {[dict get $base idle_current] == 0 && [dict get $base code0_current] == 0}
check model_full_scale {[near [dict get $base code255_current] [expr {255 * 23.4e-9}] [expr {0.1 * 23.4e-9}]]} \
    "code 255 at [dict get $base code255_current] A"

# a restore current twice as large halves every weight
set doubled [run_check doubled [dict replace [binary_parameters] irst 23.4e-9]]
check model_irst_doubled {[weights_match $doubled 23.4e-9 1.0]}

# a comparator offset of +10 mV delays every crossing by 10 mV over the restore slope
set slow [run_check offset [dict replace [binary_parameters] cmp_offset 0.01]]
set shift [expr {0.01 * 3e-12 / 11.7e-9}]
check model_offset_pedestal {[near [expr {[dict get $slow pedestal_sum] - [dict get $base pedestal_sum]}] [expr {8 * $shift / 50e-9}] 8]} \
    "pedestal sum [dict get $slow pedestal_sum] against [dict get $base pedestal_sum]"
# each of the 22 measurements ends on a clock edge, so the sum can move by a clock each
check model_offset_time {[near [expr {[dict get $slow cal_time_us] - [dict get $base cal_time_us]}] [expr {22 * $shift * 1e6}] 2.2]} \
    "cal time [dict get $slow cal_time_us] against [dict get $base cal_time_us]"
check model_offset_weights {[weights_match $slow 11.7e-9 1.0]}

# a window 8 ns long adds 1 % to every weight
set long [run_check window [dict replace [binary_parameters] window_err 8e-9]]
check model_window {[weights_match $long 11.7e-9 1.01] && ![weights_match $long 11.7e-9 1.0]}

# node o armed 0.5 V above int starts every window higher, so every crossing comes earlier
set armed [binary_parameters]
dict set armed c_o 30e-15
foreach name [dict keys $armed o_arm_*] {
    dict set armed $name 2.5
}
set early [run_check armed $armed]
set v_start [expr {2.0 + 11.7e-9 * 100e-9 / 3e-12}]
set v_shared [expr {(3e-12 * $v_start + 30e-15 * 2.5) / 3.03e-12}]
set bleed_time [expr {[dict get $armed i_bleed] / 11.7e-9 * 800e-9}]
set t_base [expr {(2.03 - $v_start) * 3e-12 / 11.7e-9 + $bleed_time}]
set t_armed [expr {(2.03 - $v_shared) * 3.03e-12 / 11.7e-9 + $bleed_time}]
check model_o_charge {[near [expr {[dict get $early pedestal_sum] - [dict get $base pedestal_sum]}] [expr {8 * ($t_armed - $t_base) / 50e-9}] 8]} \
    "pedestal sum [dict get $early pedestal_sum] against [dict get $base pedestal_sum]"

# the reset's own step of +3 mV starts int higher
set stepped [run_check reset [dict replace [binary_parameters] rst_step 3e-3]]
check model_reset_step {[near [expr {[dict get $stepped pedestal_sum] - [dict get $base pedestal_sum]}] [expr {-8 * 3e-3 * 3e-12 / 11.7e-9 / 50e-9}] 8]}

# comparator noise: one seed repeats, another differs, and noise off is the noiseless run
set noisy [dict replace [binary_parameters] cmp_noise 2e-3]
set first [run_check noisy_a $noisy +seed=3]
set again [run_check noisy_b $noisy +seed=3]
set other [run_check noisy_c $noisy +seed=4]
set quiet [run_check noisy_d $noisy +noise=0]
check model_noise_seed {[dict get $first pedestal_sum] == [dict get $again pedestal_sum]}
check model_noise_spread {[dict get $first pedestal_sum] != [dict get $other pedestal_sum] && [dict get $first pedestal_sum] != [dict get $base pedestal_sum]}
check model_noise_off {[dict get $quiet pedestal_sum] == [dict get $base pedestal_sum]}

# level current against X: a set at a measured point of the X table, by hand
set drained [binary_parameters]
dict set drained x_bleed 0.51
dict set drained g_bleed 1.0
dict set drained x_all 0.50
for {set k 0} {$k < 12} {incr k} {
    dict set drained x_$k 0.505
    dict set drained g_$k 2.0
}
set i_bleed [dict get $drained i_bleed]
set single [run_check single $drained +set=800]
check model_level_single {[near [dict get $single set_current] [expr {$i_bleed * 0.995 + [dict get $drained i_11]}] 1e-14]} \
    "got [dict get $single set_current]"
set every [run_check every $drained +set=fff]
check model_level_all {[near [dict get $every set_current] [expr {$i_bleed * 0.99 + ([dict get $drained i_all] - $i_bleed) * 0.99}] 1e-14]} \
    "got [dict get $every set_current]"

# a window current 2 % above the dc current raises the stored weight by 2 %, and not the level
set gained [binary_parameters]
dict set gained i_window_11 [expr {1.02 * [dict get $gained i_11]}]
set window_run [run_check window_gain $gained +set=800]
check model_window_weight {[near [dict get $window_run weight_11] [expr {1.02 * 4096}] 1.0] \
    && [dict get $window_run weight_10] == [dict get $base weight_10]} "weight_11 [dict get $window_run weight_11]"
check model_window_level {[near [dict get $window_run set_current] [expr {[dict get $gained i_bleed] + [dict get $gained i_11]}] 1e-14]}

# parameter files that must stop the model
set good [binary_parameters]
foreach {name text} [list \
    missing [string map {"cmp_noise 0\n" ""} [spice::read_text [file join $work base.params]]] \
    unknown "[spice::read_text [file join $work base.params]]cmp_gain 3\n" \
    twice "[spice::read_text [file join $work base.params]]vr 2.0\n" \
    garbled [string map {"vt 2.03\n" "vt 2.03 V\n"} [spice::read_text [file join $work base.params]]] \
    window_missing [regsub -line {^i_window_5 .*\n} [spice::read_text [file join $work base.params]] ""] \
    window_zero [regsub -line {^i_window_5 .*$} [spice::read_text [file join $work base.params]] "i_window_5 0"] \
    number [string map {"vt 2.03\n" "vt high\n"} [spice::read_text [file join $work base.params]]]] {
    set path [file join $work bad_$name.params]
    spice::write_text $path $text
    check params_$name {[catch {exec vvp -n $vvp_check +params=$path >& [file join $work bad_$name.log]}] \
        || [regexp -line {^FATAL} [spice::read_text [file join $work bad_$name.log]]]}
}
check params_unreadable {[catch {exec vvp -n $vvp_check +params=[file join $work none.params] >& [file join $work none.log]}] \
    || [regexp -line {^FATAL} [spice::read_text [file join $work none.log]]]}

# the bench's own testbench: yield and worst level, with the worst first and last
set vvp_bench [model::testbench]

proc run_bench {name parameters args} {
    global work vvp_bench
    set path [file join $work $name.params]
    set nominal [file join $work $name.nominal.params]
    model::write_parameters $path $parameters "test parameters"
    model::write_parameters $nominal $parameters "test parameters"
    set log [file join $work $name.log]
    if {[catch {exec vvp -n $vvp_bench +params=$path +nominal=$nominal {*}$args >& $log}]} {
        error "bench run $name failed, see $log"
    }
    return [model::read_figures [spice::read_text $log]]
}

set all [run_bench bench_binary [binary_parameters] +codes=all]
check bench_binary {[dict get $all yield_pct] == 100 && [dict get $all worst_lsb] < 0.1 && [dict get $all inl_uncal_lsb] < 0.1} \
    "yield [dict get $all yield_pct], worst [dict get $all worst_lsb]"

# elements 10 % low: codes above about 230 are out of reach, the worst is the last code
set short [model::scaled_elements [binary_parameters] 0.9]
set top [expr {([dict get $short i_all]) / 23.4e-9}]
set reach [run_bench bench_short $short +codes=all]
check bench_worst_last {[near [dict get $reach worst_lsb] [expr {255 - $top}] 0.1]} "worst [dict get $reach worst_lsb] against [expr {255 - $top}]"
check bench_yield_last {[near [dict get $reach yield_pct] [expr {100.0 * (int(floor($top + 0.5)) + 1) / 256}] 0.4]} \
    "yield [dict get $reach yield_pct]"

# a bleed of 3 LSB: codes 1 and 2 sit on the bleed, the worst is the first code
set bleed [binary_parameters]
dict set bleed i_bleed [expr {3 * 23.4e-9}]
dict set bleed i_all [expr {[dict get $bleed i_all] + 3 * 23.4e-9}]
set low [run_bench bench_bleed $bleed +codes=all]
check bench_worst_first {[near [dict get $low worst_lsb] 2.0 0.1]} "worst [dict get $low worst_lsb]"
check bench_yield_first {[near [dict get $low yield_pct] [expr {100.0 * 254 / 256}] 0.01]} "yield [dict get $low yield_pct]"

# uncalibrated levels with the nominal weights on elements 10 % high; calibrated, the count
# rounding of up to seven selected weights is left
set high [model::scaled_elements [binary_parameters] 1.1]
set path [file join $work bench_uncal.params]
set nominal [file join $work bench_uncal.nominal.params]
model::write_parameters $path $high "test parameters"
model::write_parameters $nominal [binary_parameters] "test parameters"
exec vvp -n $vvp_bench +params=$path +nominal=$nominal +codes=all >& [file join $work bench_uncal.log]
set uncal [model::read_figures [spice::read_text [file join $work bench_uncal.log]]]
check bench_uncalibrated {[near [dict get $uncal inl_uncal_lsb] [expr {0.1 * 255}] 0.2] && [dict get $uncal worst_lsb] < 0.25} \
    "inl [dict get $uncal inl_uncal_lsb]"

# analog counts of the first calibration: exact binary weights and a bleed of one count
set weights [model::analog_weights [model::model_counts $all]]
set exact 1
for {set k 0} {$k < 12} {incr k} {
    if {![near [dict get $weights $k] [expr {pow(2, $k + 1)}] 0.01]} {
        set exact 0
    }
}
check bench_analog_weights {$exact && [near [dict get $weights bleed] 1.0 0.01]} "weights $weights"

# weights written over the calibration: element 11 read 50 counts high leaves it out of code
# 128, which then gets elements 10 to 0, one element 0 short of 128 LSB; the bleed adds 1/32 LSB
set loaded [dict create pedestal_sum 1600 bleed_weight 8]
for {set k 0} {$k < 12} {incr k} {
    dict set loaded weight_$k [expr {8 * int(pow(2, $k + 1))}]
}
dict set loaded weight_11 [expr {8 * (4096 + 50)}]
set weights_path [file join $work loaded_weights.txt]
model::write_weights $weights_path $loaded
set own [run_bench bench_own [binary_parameters] +codes=agree +noise=0]
set taken [run_bench bench_loaded [binary_parameters] +codes=agree +noise=0 +weights=$weights_path]
check bench_weights_loaded {[dict get $taken stored_11] == 4146 && [dict get $taken stored_12] == 1600 \
    && [dict get $taken stored_13] == 1 && [dict get $taken set_128] == 2047 && [dict get $own set_128] == 2048}
check bench_weights_level {[near [dict get $taken level_128] [expr {128 - 0.0625 + 0.03125}] 0.001] \
    && [near [dict get $own level_128] 128.03125 0.001]} "level [dict get $taken level_128]"
spice::write_text [file join $work short_weights.txt] [regsub -line {^weight_7 .*\n} [spice::read_text $weights_path] ""]
check bench_weights_missing {[fails {run_bench bench_short_weights [binary_parameters] +codes=agree +weights=[file join $work short_weights.txt]}]}
spice::write_text [file join $work garbled_weights.txt] [string map {"weight_7 2048" "weight_7 2x48"} [spice::read_text $weights_path]]
check bench_weights_garbled {[fails {run_bench bench_garbled_weights [binary_parameters] +codes=agree +weights=[file join $work garbled_weights.txt]}]}
check bench_weights_unreadable {[fails {run_bench bench_no_weights [binary_parameters] +codes=agree +weights=[file join $work none.txt]}]}

set phase [run_bench bench_phase [binary_parameters] +codes=phase +phase_steps=8 +noise=0]
check bench_phase {[dict get $phase worst_lsb] < 0.1 && ![dict exists $phase inl_uncal_lsb]}
check bench_codes_unknown {[fails {run_bench bench_unknown [binary_parameters] +codes=some}]}

file delete -force $work
puts "$checks checks, $failures failed"
exit [expr {$failures > 0}]
