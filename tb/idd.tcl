# supply current at full scale with the comparator powered down: the analog deck tb/idd.sp,
# then the synthesised elmis_ctrl at transistor level in parts, idle with clk running
source [file join [file dirname [info script]] idd_lib.tcl]

# parts small enough for about 2 GB each, since every kit transistor carries its own models
set max_cells 250
set max_transistors 3000

# parts simulated at once
set together 3

# settling, then 5 clock periods
set settle 0.5e-6
set periods 5
set stop [expr {$settle + $periods * $idd::period}]

proc main {} {
    global max_cells max_transistors together settle periods stop
    set root $idd::root
    set directory [spice::setting SIGNOFF_DIR]
    set header [spice::setting SIGNOFF_HEADER]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set vdd [spice::setting SIGNOFF_VDD]
    set library [file join [spice::setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd]

    # hsa keeps the parse of the kit's binned models linear in the transistor count
    set init [file join $directory .spiceinit]
    if {![file exists $init]} {
        spice::write_text $init "set ngbehavior=hsa\nset num_threads=1\n"
    }

    set kit [idd::read_kit [file join $library spice sky130_fd_sc_hd.spice]]
    lassign [idd::read_netlist [file join $root build flow elmis_ctrl.spice] $kit] ports cells

    # kit cells of both decks
    set used [lsort -unique [concat sky130_fd_sc_hd__buf_2 [lmap entry $cells {lindex $entry 1}]]]
    set kit_file [file join $directory kit_cells.spice]
    spice::write_text $kit_file [join [lmap cell $used {dict get $kit $cell text}] ""]

    # analog deck
    set deck [split [spice::read_text [file join $root tb idd.sp]] \n]
    set text "[lindex $deck 0]\n\n.include $header\n.include $netlist\n.include $kit_file\n"
    append text [string map [list {$ROOT} $root] [join [lrange $deck 1 end] \n]]
    spice::write_text [file join $directory analog.sp] $text
    set analog [idd::read_figures [idd::run_ngspice $directory analog.sp]]
    set analog_ua [idd::figure $analog supply_ua "the analog deck"]
    set delivered_ua [idd::figure $analog delivered_ua "the analog deck"]

    # idle state of the gate-level netlist
    set vvp [file join $root build idd idle_tb.vvp]
    if {![file isfile $vvp]} {
        error "missing $vvp (make idd-bench builds it)"
    }
    set vcd [file join $directory idle.vcd]
    set log [file join $directory idle.log]
    set status [catch {exec vvp -n $vvp +vcd=$vcd >& $log} message]
    set text [spice::read_text $log]
    if {$status || [regexp -line {^(FATAL|ERROR|VVP error)} $text] || ![regexp {idle from} $text]} {
        error "the gate-level run failed (see $log): $message"
    }
    lassign [idd::read_vcd $vcd] levels toggled

    # only clk may move while idle
    set moving [lsearch -all -inline -not -exact $toggled clk]
    if {[llength $moving] > 0} {
        error "nets toggle in the idle state: [join [lsort $moving] {, }]"
    }
    foreach port $ports {
        if {$port ni {vdd vss}} {
            idd::level_of $levels $port
        }
    }

    # parts
    set drivers [idd::drivers $kit $cells]
    set clock_cells [idd::clock_cells $kit $cells clk]
    set parts [idd::partition $kit $cells $clock_cells $max_cells $max_transistors]
    idd::check_cover $parts [llength $cells]
    if {[lindex $parts 0 0] ni $clock_cells} {
        error "the first part does not hold the clock cells"
    }

    # decks of every part, then the parts a few at a time
    set runs {}
    set number 0
    foreach part $parts {
        incr number
        set name part$number
        set title "elmis idd logic part $number of [llength $parts], idle with clk running"
        lassign [idd::part_deck $title $header $kit_file $kit $cells $part $drivers $levels clk $vdd $stop] text checked numbers
        set part_directory [file join $directory $name]
        file mkdir $part_directory
        file copy -force [file join $directory .spiceinit] $part_directory
        spice::write_text [file join $part_directory $name.sp] $text
        lappend runs [list $number $part $part_directory $name.sp $checked $numbers]
    }
    set logs [dict create]
    for {set first 0} {$first < [llength $runs]} {incr first $together} {
        set group [lrange $runs $first [expr {$first + $together - 1}]]
        set texts [spice::run_all [lmap run $group {lrange $run 2 3}] $idd::failures]
        foreach run $group text $texts {
            dict set logs [lindex $run 0] $text
        }
    }

    set logic_ua 0.0
    foreach run $runs {
        lassign $run number part part_directory deck checked numbers
        set log [dict get $logs $number]

        # every net the part drives must sit at its idle level at the end
        set finals [dict create]
        foreach line [split $log \n] {
            if {[regexp {^level_(\d+)\s*=\s*(\S+)} $line -> index value]} {
                dict set finals n$index $value
            }
        }
        set wrong {}
        dict for {net node} $numbers {
            if {$node in $checked} {
                if {![dict exists $finals $node] || ![string is double -strict [dict get $finals $node]]} {
                    error "part $number printed no final level of net $net"
                }
                set expected [expr {[dict get $levels $net] * $vdd}]
                if {abs([dict get $finals $node] - $expected) > 0.1 * $vdd} {
                    lappend wrong "$net [dict get $finals $node] V"
                }
            }
        }
        if {[llength $wrong] > 0} {
            error "part $number left its idle state: [join $wrong {, }]"
        }

        lassign [idd::read_wrdata [file join $part_directory part_current]] times values
        set current [idd::average_over_periods $times $values $settle $idd::period $periods]
        set part_ua [expr {-$current * 1e6}]
        puts [format "part %d: %d cells, %d transistors, %.5f uA" $number [llength $part] \
            [tcl::mathop::+ {*}[lmap index $part {dict get $kit [lindex $cells $index 1] transistors}]] $part_ua]
        set logic_ua [expr {$logic_ua + $part_ua}]
    }

    puts "analog_ua = $analog_ua"
    puts "logic_ua = $logic_ua"
    puts "logic_parts = [llength $parts]"
    puts "delivered_ua = $delivered_ua"
    puts "supply_ua = [expr {$analog_ua + $logic_ua}]"
}

if {[catch main message]} {
    puts stderr "idd: $message"
    exit 1
}
