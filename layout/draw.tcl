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
    return [place_from [expr {-[row_width $gap $parts] / 2.0}] $y $gap $parts]
}

proc row_width {gap parts} {
    set total [expr {-$gap}]
    foreach {name part} $parts {
        set total [expr {$total + [dict get $part width] + $gap}]
    }
    return $total
}

# a row of gencells from x to the right with its lower edge at y
proc place_from {x y gap parts} {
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

# The PMOS generator draws its own n-well 0.62 um around the device, so its
# box is wider than the NMOS one and the device itself sits inside by inset.
proc pmos {w l nf extra} {
    set part [mos $w $l $nf $extra]
    dict set part device sg13_hv_pmos
    dict set part width [expr {[dict get $part width] + 1.24}]
    dict set part inset {0.62 0.25}
    return $part
}

# device area of a placed MOS box, as the NMOS generator draws it
proc inner {bbox part} {
    lassign {0 0} dx dy
    if {[dict exists $part inset]} {
        lassign [dict get $part inset] dx dy
    }
    lassign $bbox x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]]
}

# Gate contact strip of a device drawn with botc 1 down to a Metal3 bus
# below it, through a Metal2 drop at xc
proc gate_drop {inner xc bus} {
    lassign $inner x1 y1 x2
    rect m1 [expr {$x1 + 0.15}] [expr {$y1 - 0.5}] [expr {$x2 - 0.15}] [expr {$y1 + 0.23}]
    vstrip via1 $xc 0.3 [expr {$y1 - 0.45}] [expr {$y1 - 0.1}]
    vstrip m2 $xc 0.3 [lindex $bus 0] [expr {$y1 - 0.05}]
    vstrip via2 $xc 0.3 [expr {[lindex $bus 0] + 0.1}] [expr {[lindex $bus 1] - 0.1}]
}

# dummy device shorted on Metal1 and taken up to a bus at its middle
proc dummy_tie {inner top bus} {
    lassign $inner x1 y1 x2
    rect m1 $x1 [expr {$y1 + 0.07}] $x2 [expr {$top - 0.07}]
    set xc [expr {($x1 + $x2) / 2.0}]
    vstrip via1 $xc 0.3 [expr {$top - 0.6}] [expr {$top - 0.25}]
    column_to_bus $xc [expr {$top - 0.6}] $bus
}

# n-well tie with one row of contacts along its middle
proc ntap {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set inset [expr {(min($x2 - $x1, $y2 - $y1) - 0.3) / 2.0}]
    rect hvnsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# vertical Metal4 strap through a list of buses of one net
proc riser {xc buses} {
    set ys {}
    foreach bus $buses {
        lappend ys {*}$bus
    }
    vstrip m4 $xc $::strap_w [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach bus $buses {
        vstrip via3 $xc [expr {$::strap_w - 0.2}] [expr {[lindex $bus 0] + 0.1}] [expr {[lindex $bus 1] - 0.1}]
    }
}

# Metal4 from a point at y down (or up) to a Metal3 bus
proc drop4 {xc y bus} {
    lassign $bus y1 y2
    vstrip m4 $xc 0.8 [expr {min($y, $y1)}] [expr {max($y, $y2)}]
    vstrip via3 $xc 0.6 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
}

# MIM plates onto two buses below the capacitor: the bottom plate through
# Metal4 at xb, the top plate along TopMetal1 to a Metal5 island at xt
proc cap_drops {bbox xb xt bottom_bus top_bus} {
    set y0 [lindex $bbox 1]
    vstrip via4 $xb 0.8 [expr {$y0 + 0.3}] [expr {$y0 + 1.1}]
    drop4 $xb [expr {$y0 + 1.1}] $bottom_bus
    set island [list [expr {$y0 - 4.6}] [expr {$y0 - 1.4}]]
    vstrip m6 $xt 2.0 [lindex $island 0] [expr {$y0 + 1.5}]
    vstrip m5 $xt 2.0 {*}$island
    vstrip via5 $xt 1.2 [expr {$y0 - 2.8}] [expr {$y0 - 1.6}]
    vstrip via4 $xt 0.8 [expr {$y0 - 4.4}] [expr {$y0 - 3.6}]
    drop4 $xt [expr {$y0 - 3.6}] $top_bus
}

# buses one above the other from y, as a dict by net
proc bus_stack {y nets} {
    set buses [dict create]
    set bus [bus $y]
    foreach net $nets {
        dict set buses $net $bus
        set bus [next_bus $bus]
    }
    return $buses
}

proc stack_top {buses} {
    return [lindex [lindex [dict values $buses] end] 1]
}

# Row of devices drawn with botc 1. Gates drop on Metal2 to the buses
# under the row, drains and sources rise on Metal2 to the buses over it.
# Each device is {drain gate source}, and a dummy {net "" ""}.
proc wire_row {row parts nets below above} {
    foreach {name part} $parts {
        set box [inner [dict get $row $name] $part]
        set nf  [dict get $part nf]
        set w   [dict get $part w]
        set top [expr {[lindex $box 1] + $w + 0.37}]
        lassign [dict get $nets $name] drain gate source
        if {$gate eq ""} {
            dummy_tie $box $top [dict get $above $drain]
            continue
        }
        set xg [expr {([column_x $box $nf 0] + [column_x $box $nf 1]) / 2.0}]
        gate_drop $box $xg [dict get $below $gate]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            column_to_bus [column_x $box $nf $k] [expr {[lindex $box 1] + $w}] [dict get $above $net]
        }
    }
}

proc row_top {row} {
    set top {}
    foreach bbox [dict values $row] {
        lappend top [lindex $bbox 3]
    }
    return [tcl::mathfunc::max {*}$top]
}
