# procedures shared by the command benches (tb/model.tcl, tb/agree.tcl, tb/idd.tcl, flow/run.tcl)

namespace eval spice {}

proc spice::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc spice::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice in the run folder, started in the background; spice::finish waits for it
proc spice::start {directory deck} {
    set here [pwd]
    cd $directory
    set failed [catch {open |[list ngspice -b $deck >& [file rootname $deck].log] w} channel]
    cd $here
    if {$failed} {
        error "cannot start ngspice on $deck: $channel"
    }
    return $channel
}

# The log is returned, and an error or an aborted analysis fails, as does any line that
# matches one of the caller's own patterns.
proc spice::finish {channel directory deck {patterns {}}} {
    set status [catch {close $channel} message]
    set path [file join $directory [file rootname $deck].log]
    if {![file exists $path]} {
        error "ngspice left no log for $deck: $message"
    }
    set text [read_text $path]
    if {$status} {
        error "ngspice failed on $deck (see $path): $message"
    }
    set failure {^\s*error\M|doAnalyses:|aborted|failed!|timestep too small|singular matrix}
    foreach pattern $patterns {
        append failure |$pattern
    }
    foreach line [split $text \n] {
        if {[regexp -nocase $failure $line]} {
            error "ngspice reported on $deck (see $path): [string trim $line]"
        }
    }
    return $text
}

proc spice::run {directory deck {patterns {}}} {
    finish [start $directory $deck] $directory $deck $patterns
}

# True once every process of the run has exited. Each one stays a zombie, with its exit
# status, until spice::finish closes the channel.
proc spice::exited {channel} {
    foreach id [pid $channel] {
        if {[catch {read_text /proc/$id/stat} stat]} {
            continue
        }
        set state [lindex [string range $stat [string last ) $stat]+1 end] 0]
        if {$state ne "Z" && $state ne "X"} {
            return 0
        }
    }
    return 1
}

# ends a run by its process ids and reaps it
proc spice::stop {channel} {
    catch {exec kill {*}[pid $channel]}
    catch {close $channel}
}

# Decks side by side, each a {directory deck} pair, with their logs returned in order. The
# first failure ends the runs still going before it is raised, so that none is left behind.
proc spice::run_all {runs {patterns {}}} {
    set running [dict create]
    set logs [dict create]
    if {[catch {
        set index 0
        foreach run $runs {
            lassign $run directory deck
            dict set running $index [start $directory $deck]
            incr index
        }
        while {[dict size $running] > 0} {
            set waiting 1
            dict for {index channel} $running {
                if {[exited $channel]} {
                    lassign [lindex $runs $index] directory deck
                    dict unset running $index
                    dict set logs $index [finish $channel $directory $deck $patterns]
                    set waiting 0
                }
            }
            if {$waiting} {
                after 200
            }
        }
    } message options]} {
        dict for {index channel} $running {
            stop $channel
        }
        return -options $options $message
    }
    return [lmap index [lsort -integer [dict keys $logs]] {dict get $logs $index}]
}
