# devices: name, kind, w, l, nf (fingers of w / nf each, as in the schematic)
set devices {
    xcg     cap  10   10  1
    xcgate  cap  4.5  4.5 1
    xcas    nfet 1    0.7 1
    xcasd   nfet 1    0.7 1
    xpb     pfet 1    4   1
    xpt     pfet 2    4   2
    xpx     pfet 1    2   1
    xpr     pfet 1    2   1
    xnx     nfet 0.5  8   1
    xnxm    nfet 0.5  8   1
    xpu     pfet 0.5  8   1
    xpum    pfet 0.5  8   1
    xnr     nfet 0.5  8   1
    xnrm    nfet 0.5  8   1
    xmip    pfet 1    0.5 1
    xmin    nfet 0.42 0.5 1
    xmute   nfet 2    0.5 1
    xgaten  nfet 0.42 1   1
    xgatep  pfet 0.42 1   1
    xgdumpn nfet 0.42 1   1
    xgdumpp pfet 0.42 1   1
    xdoff   nfet 0.42 1   1
    xidp    pfet 1    0.5 1
    xidn    nfet 0.42 0.5 1
    xiip    pfet 1    0.5 1
    xiin    nfet 0.42 0.5 1
    xiep    pfet 1    0.5 1
    xien    nfet 0.42 0.5 1
    xdump   pfet 1    0.5 1
    xintn   nfet 1    0.5 1
    xintp   pfet 1    0.5 1
    xelecn  nfet 1    0.5 1
    xelecp  pfet 1    0.5 1
    xarm    pfet 4    0.5 1
    xarmen  pfet 4    0.5 1
}
set channel 1.2

drc off
snap internal
load elmis_sink_devices
units microns

proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc spec {name} {
    global devices
    set i [lsearch -exact $devices $name]
    return [lrange $devices [expr {$i + 1}] [expr {$i + 4}]]
}

# one device at the lower left corner x y of its guard ring box
proc device {name x y} {
    global size
    lassign [spec $name] kind w l nf
    if {$kind eq "cap"} {
        set cell sky130_fd_pr__cap_mim_m3_1
        set params [sky130::${cell}_defaults]
    } else {
        set cell sky130_fd_pr__${kind}_g5v0d10v5
        set params [sky130::${cell}_defaults]
        set w [expr {double($w) / $nf}]
        dict set params nf $nf
    }
    dict set params w $w
    dict set params l $l
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$cell $name {*}$params
    set size($name) [instance list abutment $name]
    return [lindex $size($name) 2]
}

# guard ring box width as the generator draws it, for placing before drawing
proc width {name} {
    lassign [spec $name] kind w l nf
    return [expr {$nf * ($l + 0.29) + 1.34}]
}

# a row from x y to the right, bottoms aligned
# a small gap keeps the HV n implants of neighbouring nfets 0.7 um apart
proc row {x y names} {
    foreach name $names {
        set x [expr {[device $name $x $y] + 0.06}]
    }
    return [expr {$x - 0.06}]
}

proc edge {name side} {
    global size
    return [lindex $size($name) [lsearch {left bottom right top} $side]]
}

proc top {names} {
    set y 0
    foreach name $names { set y [expr {max($y, [edge $name top])}] }
    return $y
}

proc right {names} {
    set x 0
    foreach name $names { set x [expr {max($x, [edge $name right])}] }
    return $x
}

# strips L, M, R and gate contacts T, B
proc pin {name side} {
    global size
    lassign [spec $name] kind w l nf
    lassign $size($name) x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set pitch [expr {$l + 0.29}]
    set gate [expr {double($w) / $nf / 2 + ($kind eq "nfet" ? 0.275 : 0.32)}]
    switch $side {
        L { return [list [expr {$cx - $nf * $pitch / 2}] $cy] }
        M { return [list $cx $cy] }
        R { return [list [expr {$cx + $nf * $pitch / 2}] $cy] }
        T { return [list $cx [expr {$cy + $gate}]] }
        B { return [list $cx [expr {$cy - $gate}]] }
    }
}
proc xof {name side} { return [lindex [pin $name $side] 0] }
proc yof {name side} { return [lindex [pin $name $side] 1] }

# strip ends
proc stripy {name end} {
    lassign [spec $name] kind w l nf
    set cy [yof $name M]
    set half [expr {double($w) / $nf / 2}]
    return [expr {$end eq "top" ? $cy + $half : $cy - $half}]
}

proc wire {layer args} {
    set width [dict get {li 0.17 m1 0.14 m2 0.14 m3 0.3 m4 0.3} $layer]
    set half [expr {$width / 2}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

proc pad {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {from to x y} {
    set layers {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set cut {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set metal {mcon 0.29 via1 0.32 via2 0.37 via3 0.38}
    set stacked {m3 0.5}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
        set type [lindex $cuts $i]
        foreach layer [lrange $layers $i [expr {$i + 1}]] {
            if {$layer eq "li"} continue
            set size [dict get $metal $type]
            if {[dict exists $stacked $layer]} { set size [dict get $stacked $layer] }
            pad $layer $x $y $size
        }
        pad $type $x $y [dict get $cut $type]
    }
}

# source to its own ring
proc tie {name side} {
    lassign [pin $name $side] x y
    set ring [edge $name [expr {$side eq "L" ? "left" : "right"}]]
    rect li $x [expr {$y - 0.085}] $ring [expr {$y + 0.085}]
}

# gate contacts of two stacked devices
proc bar {lower upper {x ""}} {
    if {$x eq ""} { set x [xof $lower T] }
    wire m1 $x [yof $lower T] $x [yof $upper B]
}

# strips of two stacked devices, along the outer edge of the strip
proc link {lower upper side} {
    set x [expr {[xof $lower $side] + ($side eq "L" ? -0.045 : 0.045)}]
    wire m1 $x [stripy $lower top] $x [stripy $upper bottom]
    return $x
}

# gate to drain
proc diode {name side pad} {
    lassign [spec $name] kind w l nf
    lassign [pin $name $side] x y
    set gate [yof $name $pad]
    set strip [stripy $name [expr {$pad eq "T" ? "top" : "bottom"}]]
    set inner [expr {$side eq "L" ? $x + 0.3 : $x - 0.3}]
    set outer [expr {$side eq "L" ? $x - 0.115 : $x + 0.115}]
    rect m1 $outer $strip [expr {$side eq "L" ? $x + 0.115 : $x - 0.115}] $gate
    rect m1 $outer [expr {$gate - 0.115}] $inner [expr {$gate + 0.115}]
}

proc mark {name layer x y {port 1}} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    if {$port} { port make }
}

# mirrors under the compensation capacitor, which is centred on them or tops them
set y 0
foreach name {xnrm xnr xnx xnxm} {
    device $name 1.1 $y
    set y [top $name]
}
set height [expr {[lindex [spec xcg] 2] + 0.4}]
device xcg 0 [expr {max([top xnxm] / 2 - $height / 2, [top xnxm] - $height)}]

# input pair, tail and output mirror
# the capacitor's bottom plate reaches 1.46 um past its box on the right
set xb [expr {max([edge xnxm right] + 1.27, [edge xcg right] + 1.6)}]
device xpb [expr {$xb - 0.06 - [width xpb]}] [expr {[top xnxm] + 2.2}]
row [expr {$xb + 0.2}] 0 {xpx xpr}
device xpt $xb [expr {[top xpx] + 2.95}]
device xpu $xb [top xpt]
device xpum $xb [top xpu]

# mute and steering, each an nfet row and a pfet row facing a channel
set xc [expr {[right {xpt xpu xpum}] + 1.1}]

# the tall mute switch sits under the open end of the pfet row
row $xc 0 {xmin xgaten xgdumpn xdoff xmute}
set y [expr {[top {xmin xgaten xgdumpn xdoff}] + $channel}]
row $xc $y {xmip xgatep xgdumpp}
set x [expr {[row $xc [top {xmip xgatep xgdumpp}] {xiip xintp xiep xelecp xidp xdump}] + 0.06}]

# the arming switches' taps keep 0.76 um from the mute switch's ring, and a gap
# to the steering row must clear tap spacing
set clear [expr {[edge xmute right] + 1.05}]
if {$clear > $x} { set x [expr {max($clear, $x + 0.54)}] }
row $x $y {xarmen xarm}
set y [expr {[top {xiip xintp xiep xelecp xidp xdump xarmen xarm}] + $channel}]
row $xc $y {xiin xintn xien xelecn xidn xcas xcasd}

# mute channel tracks
set mute_b [expr {[yof xmip B] - 0.64}]
set mute_h [expr {[yof xmip B] - 1.14}]
set gate [expr {[yof xmip B] - 1.64}]
set amp [expr {[yof xmip B] - 2.14}]

# gate capacitor over the mute pfets, clear of the m3 that joins its top plate to the gate track
device xcgate [expr {$xc - 0.17}] [expr {$gate + 1.8}]

# flat, so that rings, implants and wells of neighbours merge
select top cell
flatten elmis_sink
load elmis_sink
cellname delete elmis_sink_devices

# wells
proc well {names} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach name $names {
        set x0 [expr {min($x0, [edge $name left])}]
        set y0 [expr {min($y0, [edge $name bottom])}]
        set x1 [expr {max($x1, [edge $name right])}]
        set y1 [expr {max($y1, [edge $name top])}]
    }
    rect nwell [expr {$x0 - 0.475}] [expr {$y0 - 0.475}] [expr {$x1 + 0.475}] [expr {$y1 + 0.475}]
}
well {xpt xpu xpum}
rect nwell [expr {[edge xpb left] - 0.475}] [expr {[edge xpb bottom] - 0.475}] $xb [expr {[edge xpb top] + 0.475}]
well {xmip xgatep xgdumpp}
well {xiip xintp xiep xelecp xidp xdump}
well {xarmen xarm}
rect nwell [edge xdump right] [edge xdump bottom] [edge xarmen left] [edge xdump top]
rect nwell [expr {$xc - 1}] [expr {[edge xpt bottom] - 0.475}] $xc [expr {[edge xiip top] + 0.475}]

# sources to rings
foreach {name side} {
    xnrm R xnr L xnx L xnxm L xpx R xpr R xpt L xpt R xpu R xpum L xpb L
    xmin L xmip L xdoff R xmute R xiip L xiin L xiep L xien L xidp L xidn L xdump R
} {
    tie $name $side
}

# mirror gates
bar xnrm xnr [xof xnrm M]
bar xnx xnxm [xof xnx M]
diode xnr R T
diode xnx R T
bar xpu xpum [xof xpu M]
diode xpu L T
diode xpb R B
wire m1 [expr {[xof xpt M] - 0.2}] [yof xpt T] [expr {[xof xpt M] + 0.2}] [yof xpt T]

# amp from xnrm up the left edge to the top plate, then on m4 to xpum and the mute switches
set riser [expr {[edge xcg left] + 0.5}]
set island [expr {[edge xcg top] + 1.4}]
via m1 m2 [xof xnrm L] [yof xnrm L]
wire m2 [xof xnrm L] [yof xnrm L] $riser [yof xnrm L] $riser $island
via m2 m4 $riser $island
rect m4 [expr {$riser - 0.19}] [expr {[edge xcg top] - 1}] [expr {$riser + 0.19}] [expr {$island + 0.19}]
set trunk [expr {[edge xcg top] + 0.6}]
set drop [expr {[edge xpt right] - 0.7}]
wire m4 $riser $trunk $drop $trunk
via m1 m4 [xof xpum R] [yof xpum R]
wire m4 [xof xpum R] [yof xpum R] $drop [yof xpum R] $drop [yof xmip B]

# capacitor bottom plate to the mirrors' ring, vss along the bottom
set x [expr {[edge xnrm left] + 1.6}]
set y [expr {[edge xcg top] + 0.1}]
rect m3 [expr {$x - 0.6}] [expr {[edge xcg top] - 0.1}] [expr {$x + 0.6}] [expr {$y + 0.25}]
via m1 m3 $x $y
rect m1 [expr {$x - 0.16}] [expr {[edge xnxm top] - 0.145}] [expr {$x + 0.16}] $y
via li m1 $x [edge xnxm top]
via li m1 $x 0
via li m1 [expr {[edge xmin left] + 0.4}] 0
wire m1 $x 0 [expr {[edge xmin left] + 0.4}] 0

# vss up to the steering nfets
set x [expr {$xc - 0.47}]
via m1 m2 $x 0
wire m2 $x 0 $x [yof xiin L]
via m1 m2 $x [yof xiin L]
wire m1 $x [yof xiin L] $xc [yof xiin L]
via li m1 $xc [yof xiin L]

# vddh between the amplifier and the switches
set y [expr {max([edge xpt bottom], [edge xmip bottom]) + 0.5}]
via li m1 [edge xpt right] $y
via li m1 $xc $y
wire m1 [edge xpt right] $y $xc $y
mark vddh m1 [expr {$xc - 0.5}] $y

# dr, dx and up to the input pair and the pfet mirror
set x [expr {[edge xnr right] + 0.37}]
via m1 m2 [xof xnr R] [yof xnr R]
via m1 m2 [xof xpr L] [expr {[yof xpr L] - 0.21}]
wire m2 [xof xnr R] [yof xnr R] $x [yof xnr R] $x [expr {[yof xpr L] - 0.21}] \
    [xof xpr L] [expr {[yof xpr L] - 0.21}]
set x [expr {[edge xnx right] + 0.77}]
via m1 m2 [xof xnx R] [yof xnx R]
via m1 m2 [xof xpx L] [expr {[yof xpx L] + 0.24}]
wire m2 [xof xnx R] [yof xnx R] $x [yof xnx R] $x [expr {[yof xpx L] + 0.24}] \
    [xof xpx L] [expr {[yof xpx L] + 0.24}]
via m1 m2 [xof xnxm R] [yof xnxm R]
via m1 m2 [xof xpu L] [yof xpu L]
wire m2 [xof xnxm R] [yof xnxm R] $x [yof xnxm R] $x [yof xpu L] [xof xpu L] [yof xpu L]

# tail
set y [expr {[edge xpx top] + 1.2}]
via m1 m2 [xof xpt M] [yof xpt M]
via m1 m2 [xof xpr R] [expr {[yof xpr R] + 0.24}]
wire m2 [xof xpt M] [yof xpt M] [xof xpt M] $y [xof xpr R] $y \
    [xof xpr R] [expr {[yof xpr R] + 0.24}]

# ibp_amp
set x [expr {[edge xpt left] + 1.2}]
set y [expr {[stripy xpb top] - 0.3}]
via m1 m3 [xof xpb R] $y
via m1 m3 $x [yof xpt T]
wire m3 [xof xpb R] $y $x $y $x [yof xpt T]
mark ibp_amp m1 [xof xpb R] [yof xpb R]
mark xs m1 [xof xpx B] [yof xpx B]
mark vx_ref m1 [xof xpr B] [yof xpr B]

# mute switches
bar xmin xmip
set out [link xmin xmip R]
foreach {lower upper} {xgaten xgatep xgdumpn xgdumpp} {
    link $lower $upper L
    link $lower $upper R
}
mark mute_h m1 [xof xmin M] $mute_h

# mute_h
via m1 m2 [xof xmin M] $mute_h
set x [expr {[xof xgatep B] + 0.315}]
wire m1 $x [yof xgatep B] $x $mute_h
via m1 m2 $x $mute_h
set x [expr {[xof xgdumpn T] - 0.315}]
wire m1 $x [yof xgdumpn T] $x $mute_h
via m1 m2 $x $mute_h
set y [expr {[yof xmute T] + 0.03}]
via m1 m2 [xof xmute T] $y
wire m2 [xof xmin M] $mute_h [xof xmute T] $mute_h [xof xmute T] $y

# mute_b
via m1 m2 $out $mute_b
set x [expr {[xof xgaten T] - 0.315}]
wire m1 $x [yof xgaten T] $x $mute_b
via m1 m2 $x $mute_b
set x [expr {[xof xgdumpp B] + 0.315}]
wire m1 $x [yof xgdumpp B] $x $mute_b
via m1 m2 $x $mute_b
wire m1 [xof xdoff T] [yof xdoff T] [xof xdoff T] $mute_b
via m1 m2 [xof xdoff T] $mute_b
wire m2 $out $mute_b [xof xdoff T] $mute_b

# amp at the switches
set left [expr {[xof xgaten R] + 0.045}]
set right [expr {[xof xgdumpn L] - 0.045}]
via m1 m2 $left $amp
via m1 m2 $right $amp
wire m2 $left $amp $right $amp
set x [expr {($left + $right) / 2}]
via m2 m4 $x $amp
wire m4 $drop [yof xmip B] $drop $amp $x $amp

# gate, through to the cascode
set x [expr {[xof xgaten L] - 0.045}]
via m1 m2 $x $gate
set mute [xof xmute L]
via m1 m2 $mute $gate
wire m2 $x $gate $mute $gate
mark gate m2 $x $gate 0

# gate capacitor's top plate down to an m3 island on the gate track, its bottom plate onto the vss riser
set x [xof xgaten M]
set y [expr {$gate + 0.3}]
via m2 m3 $x $gate
rect m3 [expr {$x - 0.25}] [expr {$gate - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
via m3 m4 $x $y
wire m4 $x $y $x [expr {[edge xcgate bottom] + 1}]
set y [expr {([edge xcgate bottom] + [edge xcgate top]) / 2}]
rect m3 [expr {$xc - 0.72}] [expr {$y - 0.25}] [expr {[edge xcgate left] + 0.3}] [expr {$y + 0.25}]
via m2 m3 [expr {$xc - 0.47}] $y

# gdump, through to the dummy cascode
set y [yof xdoff L]
via m1 m2 [xof xgdumpn R] $y
via m1 m2 [xof xdoff L] $y
wire m2 [xof xgdumpn R] $y [xof xdoff L] $y
set x [expr {([xof xgdumpn R] + [xof xdoff L]) / 2}]
via m2 m3 $x $y
set gdump [expr {[edge xarmen right] - 0.19}]
wire m3 $x $y $gdump $y

# steering channel tracks, above the gate contacts of the steering row or of taller arming switches
set y [expr {max([yof xiip T], [yof xarm T])}]
set drive [expr {$y + 0.47}]
set node [expr {$y + 0.97}]
set cascode [expr {$y + 1.47}]
set arm [expr {$y + 1.97}]

# inverters, each driving the pfet gate of its switch
foreach {pfet nfet switch} {xiip xiin xintp xiep xien xelecp xidp xidn xdump} {
    bar $pfet $nfet
    set x [link $pfet $nfet R]
    via m1 m2 $x $drive
    wire m1 [xof $switch T] [yof $switch T] [xof $switch T] $drive
    via m1 m2 [xof $switch T] $drive
    wire m2 $x $drive [xof $switch T] $drive
}
mark s_int_h m1 [xof xiip M] $node
mark s_elec_h m1 [xof xiep M] $node
mark s_dump_h m1 [xof xidp M] $node

# o
set int [link xintp xintn L]
set o [list [link xintp xintn R] [link xelecp xelecn L] [link xdump xcas L]]
set elec [link xelecp xelecn R]
set x [expr {[xof xarm R] + 0.045}]
wire m1 $x [stripy xarm top] $x $node
lappend o $x
foreach x $o { via m1 m2 $x $node }
wire m2 [lindex $o 0] $node [lindex $o end] $node
mark o m2 [lindex $o 0] $node 0
mark int m1 $int [yof xintn B]
mark out m1 $elec [yof xelecn B]

# s_int_h to the switch and the arming switch
via m1 m2 [xof xiip M] $arm
wire m1 [xof xintn B] [yof xintn B] [xof xintn B] $arm
via m1 m2 [xof xintn B] $arm
set x [expr {[xof xarm T] - 0.115}]
wire m1 $x [yof xarm T] $x $arm
via m1 m2 $x $arm
wire m2 [xof xiip M] $arm $x $arm

# s_elec_h to the switch
via m1 m2 [xof xiep M] $cascode
wire m1 [xof xelecn B] [yof xelecn B] [xof xelecn B] $cascode
via m1 m2 [xof xelecn B] $cascode
wire m2 [xof xiep M] $cascode [xof xelecn B] $cascode

# gate reaches the cascode from above, away from o
set x [expr {[xof xidp R] + 0.16}]
via m2 m3 $x $gate
via m1 m3 [xof xcas T] [yof xcas T]
wire m3 $x $gate $x [yof xcas T] [xof xcas T] [yof xcas T]

# gdump up the right side to the dummy cascode
wire m3 $gdump [yof xdoff L] $gdump $cascode
via m2 m3 $gdump $cascode
wire m1 [xof xcasd B] [yof xcasd B] [xof xcasd B] $cascode
via m1 m2 [xof xcasd B] $cascode
wire m2 [xof xcasd B] $cascode $gdump $cascode

# gdump along o on m3, hopping the gate riser on m4
# gdump rises to the gate voltage as the mute switch pulls the gate down, so about 1.2 fF from gdump
# into o returns the charge that the falling gate sends into o through the cascode
set hop [expr {[xof xidp R] + 0.16}]
set start [expr {[edge xcgate right] + 2.7}]
set end [expr {[xof xarm R] + 0.045}]
rect m2 [expr {$start - 0.7}] [expr {$node - 0.15}] $end [expr {$node + 0.15}]
rect m3 $start [expr {$node - 0.28}] [expr {$hop - 0.8}] [expr {$node + 0.28}]
rect m3 [expr {$hop + 0.8}] [expr {$node - 0.28}] $end [expr {$node + 0.28}]
via m3 m4 [expr {$hop - 0.8}] $node
via m3 m4 [expr {$hop + 0.8}] $node
wire m4 [expr {$hop - 0.8}] $node [expr {$hop + 0.8}] $node
rect m3 [expr {$gdump - 0.25}] [expr {$node - 0.15}] [expr {$gdump + 0.25}] $cascode

# o again on m4 over both stretches, reached past their outer ends
set tap [expr {$end + 0.7}]
rect m2 $end [expr {$node - 0.07}] $tap [expr {$node + 0.07}]
via m2 m4 $tap $node
rect m4 [expr {$hop + 1.5}] [expr {$node - 0.28}] [expr {$tap + 0.19}] [expr {$node + 0.28}]
set tap [expr {$start - 0.7}]
via m2 m4 $tap $node
rect m2 [expr {$tap - 0.185}] [expr {$node - 0.185}] $start [expr {$node + 0.185}]
rect m4 [expr {$tap - 0.19}] [expr {$node - 0.28}] [expr {$hop - 1.5}] [expr {$node + 0.28}]

# x between the cascodes, vddh to the dummy cascode drain
wire m1 [xof xcas R] [yof xcas R] [xof xcasd L] [yof xcasd L]
mark x m1 [expr {([xof xcas R] + [xof xcasd L]) / 2}] [yof xcas R]
set x [expr {[xof xcasd R] + 0.045}]
wire m1 $x [stripy xcasd bottom] $x [edge xarmen top]
via li m1 $x [edge xarmen top]

# arming switches, their ring joined to the steering row's in metal
set y [expr {[edge xdump bottom] + 0.6}]
via li m1 [edge xdump right] $y
via li m1 [edge xarmen left] $y
wire m1 [edge xdump right] $y [edge xarmen left] $y
wire m1 [xof xarmen R] [yof xarmen R] [xof xarm L] [yof xarm L]
mark vrr m1 [xof xarmen L] [yof xarmen L]
mark pd_h m1 [xof xarmen T] [yof xarmen T]
mark vss m1 [expr {[edge xmin left] - 1}] 0

save elmis_sink
gds write elmis_sink.gds
quit -noprompt
