#!/usr/bin/env tclsh
# Draws the datasheet's PNG plots from the run folders of one signoff run.
# usage: tclsh doc/plots.tcl RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is a signoff run's build/signoff/elmis; the decks of the zout, pulse, system
# and model benches leave their curves there.

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh doc/plots.tcl RUN_FOLDER OUT_FOLDER"
}
lassign $argv run out
set spec [file join $run spec]
if {![file isdirectory $spec]} {
    fail "no run folders under $spec"
}
file mkdir $out

# gnuplot from the distribution
if {[auto_execok gnuplot] eq ""} {
    if {[catch {exec apt-get install -y -qq gnuplot-nox >@ stdout 2>@ stderr}]} {
        exec apt-get update -qq >@ stdout 2>@ stderr
        exec apt-get install -y -qq gnuplot-nox >@ stdout 2>@ stderr
    }
}

proc need {path} {
    if {![file exists $path] || [file size $path] == 0} {
        fail "missing $path"
    }
    return $path
}

proc plot {name script} {
    global out
    set png [file join $out $name.png]
    set text "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\nset output '$png'\n$script\n"
    if {[catch {exec gnuplot << $text} message]} {
        fail "gnuplot failed on $name: $message"
    }
    puts "wrote $png"
}

set corners {tt ss_cold ff_hot}
set colours {tt "#1f4e9c" ss_cold "#2a8c3a" ff_hot "#c0392b"}

# output current against out, as its change from the mean over the sweep
set means {}
set lines {}
foreach corner $corners {
    set data [need [file join $spec zout $corner zout_curve.txt]]
    append means "stats '$data' using 2 name 'current_$corner' nooutput\n"
    lappend lines "'$data' using 1:((\$2 - current_${corner}_mean)*1e12) with lines lw 2\
        lc rgb '[dict get $colours $corner]' title sprintf('$corner, %.3f uA', current_${corner}_mean*1e6)"
}
plot iout_vout "
$means
set xlabel 'out (V)'
set ylabel 'sunk current less its mean (pA)'
set grid
set key top left
set title 'elements 11, 10, 9, 8, 4, 3 and the bleed on, extracted'
plot [join $lines {, }]
"

# a 100 us full-scale pulse into the electrode
set data [need [file join $spec pulse tt pulse_wave.txt]]
plot pulse "
set xlabel 'time (us)'
set ylabel 'electrode current, sunk (uA)'
set y2label 'out (V)'
set ytics nomirror
set y2tics
set grid
set key top right
set xrange \[60:200\]
plot '$data' using (\$1*1e6):(\$2*1e6) with lines lw 2 lc rgb '#1f4e9c' title 'current', \
     '' using (\$3*1e6):4 axes x1y2 with lines lw 1 lc rgb '#c0392b' title 'out'
"

# the first calibration on transistors, with the raw counts
set wave [need [file join $spec system tt calibration_wave.txt]]
set log [need [file join $spec system tt run.log]]
set handle [open $log]
set counts {}
while {[gets $handle line] >= 0} {
    if {[regexp {^count_([0-9]+) = ([0-9]+)$} $line -> index value]} {
        dict set counts $index $value
    }
}
close $handle
if {[dict size $counts] != 22} {
    fail "expected 22 counts in $log, found [dict size $counts]"
}
set table [file join $out calibration_counts.dat]
set handle [open $table w]
for {set index 0} {$index < 22} {incr index} {
    puts $handle "$index [dict get $counts $index]"
}
close $handle
plot calibration "
set multiplot layout 2,1
set lmargin 10
set xlabel 'time (us)'
set ylabel 'V'
set grid
set key bottom right
set xrange \[0:1050\]
plot '$wave' using (\$1*1e6):2 with lines lw 1 lc rgb '#1f4e9c' title 'int', \
     '' using (\$3*1e6):4 with lines lw 1 lc rgb '#c0392b' title 'cmp'
set xlabel 'measurement (0 discarded, 1 to 8 pedestals, 9 bleed, 10 to 21 elements 0 to 11)'
set ylabel 'half counts'
set logscale y
set xrange \[-1:22\]
set yrange \[100:10000\]
set style fill solid 0.6
set boxwidth 0.7
plot '$table' using 1:2 with boxes lc rgb '#1f4e9c' notitle
unset multiplot
"
file delete $table

# level errors of the model, calibrated and uncalibrated, from one run's levels.log
proc level_table {folder table} {
    set log [need [file join $folder levels.log]]
    set handle [open $log]
    set levels {}
    set uncalibrated {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^level_([0-9]+) = (\S+)$} $line -> code value]} {
            dict set levels $code $value
        } elseif {[regexp {^uncalibrated_([0-9]+) = (\S+)$} $line -> code value]} {
            dict set uncalibrated $code $value
        }
    }
    close $handle
    if {[dict size $levels] != 256 || [dict size $uncalibrated] != 256} {
        fail "expected 256 calibrated and 256 uncalibrated levels in $log"
    }
    # the uncalibrated levels also against the line through codes 0 and 255
    set low [dict get $uncalibrated 0]
    set slope [expr {([dict get $uncalibrated 255] - $low) / 255.0}]
    set handle [open $table w]
    for {set code 0} {$code < 256} {incr code} {
        set error [expr {[dict get $levels $code] - $code}]
        set raw [expr {[dict get $uncalibrated $code] - $code}]
        set fitted [expr {[dict get $uncalibrated $code] - $low - $slope * $code}]
        puts $handle "$code $error $raw $fitted"
    }
    close $handle
}

# levels against code over the mismatch seeds (model)
set model_corner ss_cold
set seeds [lsort -dictionary [glob -nocomplain -directory [file join $spec model] ${model_corner}_sample_*]]
if {[llength $seeds] == 0} {
    fail "no model samples under [file join $spec model]"
}
set tables {}
set lines {}
foreach folder $seeds {
    set table [file join $out levels_[file tail $folder].dat]
    level_table $folder $table
    lappend tables $table
    lappend lines "'$table' using 1:2 with lines lw 1 lc rgb '#1f4e9c' notitle"
}
plot levels_seeds "
set xlabel 'code'
set ylabel 'level error (LSB)'
set grid
set xrange \[0:255\]
set yrange \[-0.6:0.6\]
set arrow from 0,0.5 to 255,0.5 nohead lc rgb '#c0392b' dt 2
set arrow from 0,-0.5 to 255,-0.5 nohead lc rgb '#c0392b' dt 2
set title '[llength $seeds] mismatch seeds at $model_corner, model'
plot [join $lines {, }]
"

# calibrated against uncalibrated levels (model, the first seed)
set table [lindex $tables 0]
plot inl "
set xlabel 'code'
set ylabel 'level error (LSB)'
set grid
set xrange \[0:255\]
set key top left
set title 'one mismatch seed at $model_corner, model'
plot '$table' using 1:3 with lines lw 1 lc rgb '#c0392b' title 'nominal weights (uncalibrated), against k LSB', \\
     '' using 1:4 with lines lw 1 lc rgb '#e69f00' title 'nominal weights, against the line through codes 0 and 255', \\
     '' using 1:2 with lines lw 2 lc rgb '#1f4e9c' title 'stored weights (calibrated), against k LSB'
"
foreach table $tables {
    file delete $table
}
