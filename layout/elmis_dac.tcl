# elements: name, finger width, fingers, row, select line
# Magic's generator draws a finger as w/2 either side of a 5 nm grid point,
# so it rounds w to 10 nm. e6, e8, e10 and e11 use the 10 nm width nearest
# to W/nf, and e9 is drawn at 9.63 um for 9.625 um (154.08 um in all).
set elements {
    e11 9.81 48 a sel11
    e8  9.78  9 a sel8
    e5  8     2 a sel5
    e10 9.96 27 b sel10
    e9  9.63 16 b sel9
    e7  10    5 b sel7
    e6  9.67  3 b sel6
    e4  9     1 b sel4
    e3  5     1 b sel3
    e2  3     1 b sel2
    e1  2     1 b sel1
    e0  1     1 b sel0
    eb  2     1 b vdd
}

# switch widths other than the minimum
set switch_width {e10 0.84 e11 0.84}

# distances from the x rail centre line (um)
# Row a lies above the x rail and row b below it. The vss taps sit between
# the switches and the elements, and the ng rails on the outer edges, to keep
# x and ng away from the switch gates.
set x_half 0.15
set switch_edge 0.35
set tap_centre 2.25
set element_edge 2.8
set finger_max 10.0
set ng_inner [expr {$element_edge + $finger_max + 0.16}]
set ng_outer [expr {$ng_inner + 0.4}]

# generator geometry (um)
set finger_pitch 1.29
set end_finger 0.79
set contact_inset 0.145
set switch_half 0.365
set switch_contact 0.22

set element_gap 0.28
set row_start 0.9

proc rect {layer x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set top [expr {max($y0, $y1)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc port_label {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# place a generator nfet by the lower left corner of its diffusion, with its
# gate contacts on top (dir 1) or below (dir -1)
proc nfet {name w l nf x y dir} {
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf $nf guard 0]]
    if {$dir > 0} {
        dict set params topc 1
        dict set params botc 0
        set bottom [expr {$y - 0.13}]
    } else {
        dict set params topc 0
        dict set params botc 1
        set bottom [expr {$y - 0.44}]
    }
    box values ${x}um ${bottom}um ${x}um ${bottom}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$params
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# start from an empty cell, since load would reopen the last run's layout
file delete -force elmis_dac.mag
load elmis_dac
units microns
snap internal

# elements and switches
set row_end [dict create a $row_start b $row_start]
set switch_xs {}
foreach {name w nf row select} $elements {
    set dir [expr {$row eq "a" ? 1 : -1}]
    set left [dict get $row_end $row]
    set width [expr {($nf - 1) * $finger_pitch + 2 * $end_finger}]
    set right [expr {$left + $width}]
    dict set row_end $row [expr {$right + $element_gap}]

    set near [expr {$dir * $element_edge}]
    set far [expr {$dir * ($element_edge + $w)}]
    nfet $name $w 1 $nf $left [expr {$dir > 0 ? $near : $far}] $dir

    # switch under the right end of its element
    set ws 0.42
    if {[dict exists $switch_width $name]} {set ws [dict get $switch_width $name]}
    set centre [expr {$right - $end_finger}]
    set switch_near [expr {$dir * $switch_edge}]
    set switch_far [expr {$dir * ($switch_edge + $ws)}]
    set switch_name [string replace $name 0 0 s]
    nfet $switch_name $ws 0.15 1 [expr {$centre - $switch_half}] \
        [expr {$dir > 0 ? $switch_near : $switch_far}] $dir
    lappend switch_xs $centre

    # switch drain onto the x rail
    set drain [expr {$centre - $switch_contact}]
    rect m1 [expr {$drain - 0.115}] 0 [expr {$drain + 0.115}] $switch_near

    # switch source up to the drain bus
    set source [expr {$centre + $switch_contact}]
    set source_y [expr {$dir * ($switch_edge + 0.21)}]
    set bus_y [expr {$dir * ($element_edge + 0.23)}]
    via1 $source $source_y
    rect m2 [expr {$source - 0.13}] [expr {$source_y - $dir * 0.16}] \
        [expr {$source + 0.13}] $bus_y

    # sources down to the tap, drains onto the bus
    set bus_left $source
    set bus_right $source
    for {set j 0} {$j <= $nf} {incr j} {
        set contact [expr {$left + $contact_inset + $j * $finger_pitch}]
        if {$j % 2} {
            rect m1 [expr {$contact - 0.115}] [expr {$dir * $tap_centre}] \
                [expr {$contact + 0.115}] $near
        } else {
            via1 $contact $bus_y
            set bus_left [expr {min($bus_left, $contact)}]
            set bus_right [expr {max($bus_right, $contact)}]
        }
    }
    rect m2 [expr {$bus_left - 0.13}] [expr {$bus_y - 0.16}] \
        [expr {$bus_right + 0.13}] [expr {$bus_y + 0.16}]

    # gate contacts up to the ng rail
    set gate_inner [expr {$dir * ($element_edge + $w + 0.16)}]
    set gate_outer [expr {$dir * ($element_edge + $w + 0.39)}]
    set gate_left [expr {$left + $end_finger - 0.48}]
    set gate_right [expr {$right - $end_finger + 0.48}]
    if {$w >= 9} {
        rect m1 $gate_left $gate_inner $gate_right [expr {$dir * $ng_outer}]
    } else {
        rect m1 $gate_left $gate_inner $gate_right $gate_outer
        set middle [expr {($left + $right) / 2.0}]
        rect m1 [expr {$middle - 0.15}] $gate_inner [expr {$middle + 0.15}] \
            [expr {$dir * $ng_outer}]
    }

    # select line on the switch gate
    set pad_inner [expr {$dir * ($switch_edge + $ws + 0.16)}]
    set pad_outer [expr {$dir * ($switch_edge + $ws + 0.56)}]
    if {$select eq "vdd"} {
        set index 15
    } else {
        set index [expr {14 - [string range $select 3 end]}]
    }
    port_label $select $index m1 [expr {$centre - 0.145}] $pad_inner \
        [expr {$centre + 0.145}] $pad_outer
}

set block_right [expr {max([dict get $row_end a], [dict get $row_end b]) + 0.6}]

# x rail
set x_left [expr {[tcl::mathfunc::min {*}$switch_xs] - 0.5}]
set x_right [expr {[tcl::mathfunc::max {*}$switch_xs] + 0.2}]
port_label x 1 m1 $x_left -$x_half $x_right $x_half

# vss taps, joined at the right end
foreach dir {1 -1} {
    set y [expr {$dir * $tap_centre}]
    rect li 0.1 [expr {$y - 0.085}] [expr {$block_right - 0.1}] [expr {$y + 0.085}]
    rect psc 0.2 [expr {$y - 0.085}] [expr {$block_right - 0.2}] [expr {$y + 0.085}]
    rect psd 0 [expr {$y - 0.205}] $block_right [expr {$y + 0.205}]
    rect m1 0 [expr {$y - 0.2}] $block_right [expr {$y + 0.2}]
    rect mcon 0.3 [expr {$y - 0.085}] [expr {$block_right - 0.3}] [expr {$y + 0.085}]
}
rect m1 [expr {$block_right - 0.4}] -$tap_centre $block_right $tap_centre
port_label vss 16 m1 0 [expr {$tap_centre - 0.2}] 0.6 [expr {$tap_centre + 0.2}]

# ng rails, joined at the left end
foreach dir {1 -1} {
    rect m1 0 [expr {$dir * $ng_inner}] [expr {$block_right - 0.6}] [expr {$dir * $ng_outer}]
    via1 0.3 [expr {$dir * ($ng_inner + 0.2)}]
}
rect m2 0.17 [expr {-$ng_outer + 0.04}] 0.43 [expr {$ng_outer - 0.04}]
port_label ng 2 m1 0 $ng_inner 0.6 $ng_outer

save elmis_dac
gds write elmis_dac.gds
quit -noprompt
