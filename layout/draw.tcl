# ----------------------------------------------------------------------------
# draw.tcl : drawing procedures shared by the cell scripts
# ----------------------------------------------------------------------------
# Each cell script sets bus_w, bus_gap and strap_w before it calls bus,
# next_bus or strap.

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc vstrip {layer xc width y1 y2} {
    rect $layer [expr {$xc - $width / 2.0}] $y1 [expr {$xc + $width / 2.0}] $y2
}

proc require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts stderr "[info script]: $message"
        exit 1
    }
}

# The kit's MOS generator puts the drain of finger 0 on the left, so
# column k of a device is a drain for even k and a source for odd k.
proc mos {w l nf extra} {
    set params [concat [list w $w l $l nf $nf m 1 guard 0 doports 0 gate_ring 0 \
        conn_gates 1 viagate 0] $extra]
    return [dict create device sg13_hv_nmos nf $nf w $w \
        width [expr {$nf * ($l + 0.38) + 0.3}] params $params]
}

# The generator centres each resistor on the 5 nm grid, so a length that
# is an odd multiple of 5 nm is drawn 5 nm longer (1.125 um becomes 1.13
# um, inside the 1% that LVS allows).
proc rppd {w l vias} {
    return [dict create device rppd w $w width $w \
        params [list w $w l $l m 1 nx 1 guard 0 bar 0 vias $vias doports 0]]
}

# a row of gencells centred on x = 0 with its lower edge at y
proc place_row {y gap parts} {
    set total [expr {-$gap}]
    foreach {name part} $parts {
        set total [expr {$total + [dict get $part width] + $gap}]
    }
    set x [expr {-$total / 2.0}]
    set boxes [dict create]
    foreach {name part} $parts {
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        magic::gencell sg13g2::[dict get $part device] $name {*}[dict get $part params]
        select cell $name
        set bbox [box values]
        select clear
        require {abs([lindex $bbox 2] - [lindex $bbox 0] - [dict get $part width]) < 0.006} \
            "$name came out [expr {[lindex $bbox 2] - [lindex $bbox 0]}] um wide"
        dict set boxes $name $bbox
        set x [expr {[lindex $bbox 2] + $gap}]
    }
    return $boxes
}

proc column_x {bbox nf k} {
    set pitch [expr {([lindex $bbox 2] - [lindex $bbox 0] - 0.3) / $nf}]
    return [expr {[lindex $bbox 0] + 0.15 + $k * $pitch}]
}

proc span {boxes} {
    set xs {}
    foreach bbox $boxes {
        lappend xs [lindex $bbox 0] [lindex $bbox 2]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Metal2 from a device column onto a Metal3 bus
proc column_to_bus {xc y bus} {
    lassign $bus y1 y2
    vstrip m2 $xc 0.3 [expr {min($y, $y1)}] [expr {max($y, $y2)}]
    vstrip via2 $xc 0.3 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
}

# Resistor end (side 1 top, -1 bottom) up to Metal4, which then runs onto
# a Metal3 bus. Metal4 crosses the other buses, and Metal2 is left free
# for the transistor columns that land on the same buses.
proc res_drop {bbox side bus} {
    lassign $bus bus_y1 bus_y2
    set xc   [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set half [expr {max(([lindex $bbox 2] - [lindex $bbox 0]) / 2.0 - 0.1, 0.2)}]
    set x1   [expr {$xc - $half}]
    set x2   [expr {$xc + $half}]
    set yc [expr {$side > 0 ? [lindex $bbox 3] - 0.15 : [lindex $bbox 1] + 0.15}]
    rect m2 $x1 [expr {$yc - $side * 0.2}] $x2 [expr {$yc + $side * 1.05}]
    rect m3 $x1 [expr {$yc + $side * 0.1}] $x2 [expr {$yc + $side * 1.05}]
    if {$side > 0} {
        rect m4 $x1 [expr {$yc + 0.65}] $x2 $bus_y2
    } else {
        rect m4 $x1 $bus_y1 $x2 [expr {$yc - 0.65}]
    }
    rect via2 [expr {$x1 + 0.1}] [expr {$yc + $side * 0.15}] [expr {$x2 - 0.1}] [expr {$yc + $side * 0.45}]
    rect via3 [expr {$x1 + 0.1}] [expr {$yc + $side * 0.7}] [expr {$x2 - 0.1}] [expr {$yc + $side * 1.0}]
    rect via3 [expr {$x1 + 0.1}] [expr {$bus_y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$bus_y2 - 0.1}]
}

# resistor dummy with both ends on Metal1, run out to the guard ring
proc res_dummy_tie {bbox ring_x} {
    rect m1 {*}$bbox
    set yc [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    rect m1 [expr {min($ring_x, [lindex $bbox 0])}] [expr {$yc - 0.5}] \
        [expr {max($ring_x, [lindex $bbox 2])}] [expr {$yc + 0.5}]
}

proc bus {y1} {
    return [list $y1 [expr {$y1 + $::bus_w}]]
}

proc next_bus {bus} {
    return [bus [expr {[lindex $bus 1] + $::bus_gap}]]
}

# vertical Metal2 strap between two buses, with vias of the given type
proc strap {xc bus_a bus_b via} {
    set width $::strap_w
    vstrip m2 $xc $width [lindex $bus_a 0] [lindex $bus_b 1]
    foreach bus [list $bus_a $bus_b] {
        vstrip $via $xc [expr {$width - 0.2}] [expr {[lindex $bus 0] + 0.1}] [expr {[lindex $bus 1] - 0.1}]
    }
}

# substrate tie with one row of contacts along its middle
proc tap {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set inset [expr {(min($x2 - $x1, $y2 - $y1) - 0.3) / 2.0}]
    rect hvpsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}
