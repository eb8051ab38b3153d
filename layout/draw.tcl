# ----------------------------------------------------------------------------
# draw.tcl : drawing procedures shared by the cell scripts
# ----------------------------------------------------------------------------
# Each cell script sets strap_w and strap_gap after it sources this file,
# and may set any of the placement values below again.

# ----------------------------------------------------------------------------
# Placement (um)
# ----------------------------------------------------------------------------

set unit_gap       0.34
set res_gap        0.6
set bus_w          1.0
set bus_gap        0.5
set gate_bus_w     0.5
set ring_w         0.8
set ring_clear     1.2
set well_margin    1.0

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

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
proc poly_resistor {device w l vias} {
    return [dict create device $device w $w width $w \
        params [list w $w l $l m 1 nx 1 guard 0 bar 0 vias $vias doports 0]]
}

proc rppd {w l vias} {
    return [poly_resistor rppd $w $l $vias]
}

# rhigh, drawn by the kit's generator as rppd is, 0.86 um of heads over l
proc rhigh {w l vias} {
    return [poly_resistor rhigh $w $l $vias]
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

# Metal2 from a device column onto a Metal3 bus, or a Metal1 one with via1
proc column_to_bus {xc y bus {via via2}} {
    lassign $bus y1 y2
    vstrip m2 $xc 0.3 [expr {min($y, $y1)}] [expr {max($y, $y2)}]
    vstrip $via $xc 0.3 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
}

# Resistor end (side 1 top, -1 bottom) up to Metal4, which then runs onto
# a Metal3 bus. Metal4 crosses the other buses, and Metal2 is left free
# for the transistor columns that land on the same buses.
proc res_mid {bbox} {
    return [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
}

proc res_drop {bbox side bus} {
    lassign $bus bus_y1 bus_y2
    set xc   [res_mid $bbox]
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
    tie hvpsd hvpsc $x1 $y1 $x2 $y2
}

# diffusion tie under Metal1, with one row of contacts along its middle
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set inset [expr {(min($x2 - $x1, $y2 - $y1) - 0.3) / 2.0}]
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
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
    tie hvnsd hvnsc $x1 $y1 $x2 $y2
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

# ----------------------------------------------------------------------------
# Structures
# ----------------------------------------------------------------------------

# substrate ties of the given width all round the box x1 y1 x2 y2
proc guard_ring {x1 y1 x2 y2 width} {
    tap [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
    tap [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    tap [expr {$x1 - $width}] $y1 $x1 $y2
    tap $x2 $y1 [expr {$x2 + $width}] $y2
}

# bus joined to the left side of the guard ring on Metal2 and Metal3
proc ring_to_bus {ring_x1 width bus bus_x1} {
    lassign $bus y1 y2
    rect m3 [expr {$ring_x1 - $width}] $y1 $bus_x1 $y2
    rect m2 [expr {$ring_x1 - $width}] $y1 [expr {$ring_x1 + 1.1}] $y2
    rect via1 [expr {$ring_x1 - $width + 0.1}] [expr {$y1 + 0.2}] [expr {$ring_x1 - 0.1}] [expr {$y2 - 0.2}]
    rect via2 [expr {$ring_x1 + 0.4}] [expr {$y1 + 0.2}] [expr {$ring_x1 + 1.0}] [expr {$y2 - 0.2}]
}

# Row of devices drawn with topc 1 under a Metal1 gate bus. Sources run
# down on Metal1 to edge, and drains run on Metal2 along the finger onto
# a bus above or below the row, each drain given as {bus via}. A device
# with an entry in gates takes its gate from that Metal3 bus instead.
# Parts without a drain are dummies, shorted down to edge. Returns the
# x span of the devices, which the gate bus covers.
proc mirror_row {row parts diff_y edge gate_bus drains {gates {}}} {
    set active {}
    foreach {name part} $parts {
        set bbox [dict get $row $name]
        set top  [expr {$diff_y + [dict get $part w]}]
        if {![dict exists $drains $name]} {
            rect m1 [lindex $bbox 0] $edge [lindex $bbox 2] [expr {$top + 0.3}]
            continue
        }
        lappend active $bbox
        set nf [dict get $part nf]
        set x1 [expr {[lindex $bbox 0] + 0.15}]
        set x2 [expr {[lindex $bbox 2] - 0.15}]

        if {[dict exists $gates $name]} {
            set xc [column_x $bbox $nf 1]
            rect m1 $x1 [expr {$top + 0.14}] $x2 [expr {$top + 0.64}]
            vstrip via1 $xc 0.3 [expr {$top + 0.24}] [expr {$top + 0.54}]
            column_to_bus $xc [expr {$top + 0.19}] [dict get $gates $name]
        } else {
            rect m1 $x1 [expr {$top + 0.14}] $x2 [lindex $gate_bus 0]
        }

        lassign [dict get $drains $name] bus via
        set y [expr {[lindex $bus 0] > $top ? $diff_y + 0.03 : $top - 0.03}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xc [column_x $bbox $nf $k]
            if {$k % 2} {
                vstrip m1 $xc 0.3 $edge [expr {$top - 0.07}]
            } else {
                column_to_bus $xc $y $bus $via
            }
        }
    }
    set devices_x [span [list [lindex $active 0] [lindex $active end]]]
    rect m1 [expr {[lindex $devices_x 0] + 0.15}] [lindex $gate_bus 0] [expr {[lindex $devices_x 1] - 0.15}] [lindex $gate_bus 1]
    return $devices_x
}

# Resistors a and b as two strips of half width each, placed A B B A
# between the dummies ${dummy}_l and ${dummy}_r
proc resistor_row {y w l gap dummy a b} {
    set strip [rppd [expr {$w / 2.0}] $l 1]
    set blank [rppd [expr {$w / 2.0}] $l 0]
    return [place_row $y $gap [list ${dummy}_l $blank ${a}_a $strip ${b}_a $strip \
        ${b}_b $strip ${a}_b $strip ${dummy}_r $blank]]
}

# strip ends of a resistor_row down and up onto their buses
proc resistor_drops {row a b a_bottom b_bottom a_top b_top} {
    foreach name [list ${a}_a ${b}_a ${b}_b ${a}_b] bottom [list $a_bottom $b_bottom $b_bottom $a_bottom] \
            top [list $a_top $b_top $b_top $a_top] {
        set bbox [dict get $row $name]
        res_drop $bbox -1 $bottom
        res_drop $bbox 1 $top
    }
}

# Input pair of M1 (a) and M2 (b): two rows of two-finger units with a
# shared source and a dummy unit at each end. Row 2 is row 1 reversed, so
# both devices have their centroid at the middle. a units join the gate
# bus above their row and b units the one below. Metal2 straps beside the
# rows carry inp, outp and sp on the left and inn, outn and sn on the
# right, innermost first. Returns a dict with the keys outp_top,
# outn_top, active, dummies, left, right, reach, mid, gate_a and gate_b.
proc pair_array {row1_y w l fingers gap sp_bus sn_bus} {
    set unit   [mos $w $l 2 {topc 1 botc 1 viasrc 100 viadrn 100}]
    set dummy  [mos $w $l 2 {topc 1 botc 1 viasrc 0 viadrn 0}]
    set unit_h [expr {$w + 0.74}]

    set pattern {}
    for {set i 0} {$i < $fingers / 2} {incr i} {
        lappend pattern [expr {$i % 4 == 0 || $i % 4 == 3 ? "a" : "b"}]
    }
    set row2_y [expr {$row1_y + $unit_h + 6.0}]

    set outp_mid [bus [expr {$row1_y + $unit_h + 0.2}]]
    set outn_mid [next_bus $outp_mid]
    set sp_mid   [next_bus $outn_mid]
    set sn_mid   [next_bus $sp_mid]
    set outp_top [bus [expr {$row2_y + $unit_h + 0.2}]]
    set outn_top [next_bus $outp_top]

    set drain(1,a)  $outp_mid
    set drain(1,b)  $outn_mid
    set source(1,a) $sp_bus
    set source(1,b) $sn_bus
    set drain(2,a)  $outp_top
    set drain(2,b)  $outn_top
    set source(2,a) $sp_mid
    set source(2,b) $sn_mid

    # unit rows
    foreach row {1 2} y [list $row1_y $row2_y] order [list $pattern [lreverse $pattern]] {
        set parts [list pdummy${row}_l $dummy]
        set index 0
        foreach side $order {
            lappend parts u${row}_[incr index] $unit
        }
        lappend parts pdummy${row}_r $dummy
        set placed [place_row $y $gap $parts]

        set gate_a($row) [list [expr {$y + $unit_h + 0.18}] [expr {$y + $unit_h + 0.18 + $::gate_bus_w}]]
        set gate_b($row) [list [expr {$y - 0.18 - $::gate_bus_w}] [expr {$y - 0.18}]]

        set index 0
        foreach side $order {
            set bbox [dict get $placed u${row}_[incr index]]
            set x1 [expr {[lindex $bbox 0] + 0.15}]
            set x2 [expr {[lindex $bbox 2] - 0.15}]
            if {$side eq "a"} {
                rect m1 $x1 [expr {$y + $unit_h - 0.23}] $x2 [lindex $gate_a($row) 0]
            } else {
                rect m1 $x1 [lindex $gate_b($row) 1] $x2 [expr {$y + 0.23}]
            }
            foreach k {0 2} {
                column_to_bus [column_x $bbox 2 $k] [expr {$y + 0.4}] $drain($row,$side)
            }
            column_to_bus [column_x $bbox 2 1] [expr {$y + $unit_h - 0.4}] $source($row,$side)
        }

        set active [span [list [dict get $placed u${row}_1] [dict get $placed u${row}_$index]]]
        set dummies($row) [list [dict get $placed pdummy${row}_l] [dict get $placed pdummy${row}_r]]
        foreach bbox $dummies($row) {
            rect m1 [lindex $bbox 0] [expr {$y + 0.07}] [lindex $bbox 2] [expr {$y + $unit_h - 0.07}]
        }
    }
    set pair_x [span [concat $dummies(1) $dummies(2)]]

    # straps
    set strap_w   $::strap_w
    set strap_gap $::strap_gap
    set pitch [expr {$strap_w + $strap_gap}]
    for {set k 0} {$k < 3} {incr k} {
        set left($k)  [expr {[lindex $pair_x 0] - $strap_gap - $strap_w / 2.0 - $k * $pitch}]
        set right($k) [expr {[lindex $pair_x 1] + $strap_gap + $strap_w / 2.0 + $k * $pitch}]
    }
    set reach_l [expr {$left(2) - $strap_w / 2.0}]
    set reach_r [expr {$right(2) + $strap_w / 2.0}]
    set gate_l  [expr {$left(0) - $strap_w / 2.0}]
    set gate_r  [expr {$right(0) + $strap_w / 2.0}]
    set mid_l   [expr {$left(1) - $strap_w / 2.0}]
    set mid_r   [expr {$right(1) + $strap_w / 2.0}]

    foreach row {1 2} {
        rect m1 $gate_l [lindex $gate_a($row) 0] [expr {[lindex $active 1] - 0.15}] [lindex $gate_a($row) 1]
        rect m1 [expr {[lindex $active 0] + 0.15}] [lindex $gate_b($row) 0] $gate_r [lindex $gate_b($row) 1]
    }
    strap $left(0)  $gate_a(1) $gate_a(2) via1
    strap $right(0) $gate_b(1) $gate_b(2) via1

    rect m3 $mid_l [lindex $outp_mid 0] [lindex $active 1] [lindex $outp_mid 1]
    rect m3 [lindex $active 0] [lindex $outn_mid 0] $mid_r [lindex $outn_mid 1]
    rect m3 $reach_l [lindex $sp_mid 0] [lindex $active 1] [lindex $sp_mid 1]
    rect m3 [lindex $active 0] [lindex $sn_mid 0] $reach_r [lindex $sn_mid 1]
    strap $left(1)  $outp_mid $outp_top via2
    strap $right(1) $outn_mid $outn_top via2
    strap $left(2)  $sp_bus $sp_mid via2
    strap $right(2) $sn_bus $sn_mid via2

    return [dict create outp_top $outp_top outn_top $outn_top active $active \
        dummies [list $dummies(1) $dummies(2)] \
        left [list $left(0) $left(1) $left(2)] right [list $right(0) $right(1) $right(2)] \
        reach [list $reach_l $reach_r] mid [list $mid_l $mid_r] \
        gate_a [list $gate_a(1) $gate_a(2)] gate_b [list $gate_b(1) $gate_b(2)]]
}

# Outer sp and sn buses of a pair_array, out to the x span below that
# feeds them, and outp and outn out to the span above
proc pair_buses {pair sp_bus sn_bus below above} {
    lassign [dict get $pair reach] reach_l reach_r
    lassign [dict get $pair mid] mid_l mid_r
    set active   [dict get $pair active]
    set outp_top [dict get $pair outp_top]
    set outn_top [dict get $pair outn_top]
    rect m3 $reach_l [lindex $sp_bus 0] [expr {max([lindex $active 1], [lindex $below 1])}] [lindex $sp_bus 1]
    rect m3 [expr {min([lindex $active 0], [lindex $below 0])}] [lindex $sn_bus 0] $reach_r [lindex $sn_bus 1]
    rect m3 $mid_l [lindex $outp_top 0] [expr {max([lindex $active 1], [lindex $above 1])}] [lindex $outp_top 1]
    rect m3 [expr {min([lindex $active 0], [lindex $above 0])}] [lindex $outn_top 0] $mid_r [lindex $outn_top 1]
}

# Pair dummies out to the guard ring sides x1 and x2 on Metal1, and a tap
# across the channel between the rows, which keeps every unit within the
# latch-up distance of a substrate tie
proc pair_ring_ties {pair x1 x2} {
    foreach row [dict get $pair dummies] {
        lassign $row bbox_l bbox_r
        set yc [expr {([lindex $bbox_l 1] + [lindex $bbox_l 3]) / 2.0}]
        rect m1 $x1 [expr {$yc - 0.5}] [lindex $bbox_l 0] [expr {$yc + 0.5}]
        rect m1 [lindex $bbox_r 2] [expr {$yc - 0.5}] $x2 [expr {$yc + 0.5}]
    }
    set channel_tap [expr {[lindex [dict get $pair gate_a] 0 1] + 0.35}]
    tap $x1 $channel_tap $x2 [expr {$channel_tap + 0.6}]
}

# inp, inn, outp and outn of a pair_array as ports index to index + 3
proc pair_ports {pair index} {
    lassign [dict get $pair gate_a] gate_a1 gate_a2
    lassign [dict get $pair gate_b] gate_b1 gate_b2
    lassign [dict get $pair left] left0 left1
    lassign [dict get $pair right] right0 right1
    set outp_top [dict get $pair outp_top]
    set outn_top [dict get $pair outn_top]
    set strap_mid_a [expr {([lindex $gate_a1 1] + [lindex $gate_a2 0]) / 2.0}]
    set strap_mid_b [expr {([lindex $gate_b1 1] + [lindex $gate_b2 0]) / 2.0}]
    set gap_l       [expr {($left0 + $left1) / 2.0}]
    set gap_r       [expr {($right0 + $right1) / 2.0}]
    label_port inp  m2 [expr {$left0 - 0.3}] [expr {$strap_mid_a - 0.3}] [expr {$left0 + 0.3}] [expr {$strap_mid_a + 0.3}] $index
    label_port inn  m2 [expr {$right0 - 0.3}] [expr {$strap_mid_b - 0.3}] [expr {$right0 + 0.3}] [expr {$strap_mid_b + 0.3}] [expr {$index + 1}]
    label_port outp m3 [expr {$gap_l - 0.2}] [lindex $outp_top 0] [expr {$gap_l + 0.2}] [lindex $outp_top 1] [expr {$index + 2}]
    label_port outn m3 [expr {$gap_r - 0.2}] [lindex $outn_top 0] [expr {$gap_r + 0.2}] [lindex $outn_top 1] [expr {$index + 3}]
}

# Metal4 straps beside the core, one a net, through every bus of the net
# or of its _gate in the channels, innermost first on each side
proc side_risers {core_x straps_l straps_r channels} {
    set pitch [expr {$::strap_w + $::strap_gap}]
    foreach side {-1 1} nets [list $straps_l $straps_r] {
        set k 0
        set edge [expr {$side < 0 ? [lindex $core_x 0] : [lindex $core_x 1]}]
        foreach net $nets {
            set xc [expr {$edge + $side * (1.0 + $::strap_gap / 2.0 + $::strap_w / 2.0 + $k * $pitch)}]
            set buses {}
            foreach channel $channels {
                dict for {name bus} $channel {
                    if {$name eq $net || $name eq "${net}_gate"} {
                        lappend buses $bus
                    }
                }
            }
            riser $xc $buses
            incr k
        }
    }
}

# PMOS well tie beside a row end (side -1 left, 1 right), joined on
# Metal1 to the device. Returns the x span of the tie.
proc well_tie {row parts name side} {
    set bbox [dict get $row $name]
    set box  [inner $bbox [dict get $parts $name]]
    set yc   [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
    if {$side < 0} {
        set x2 [expr {[lindex $bbox 0] - 0.4}]
        set x1 [expr {$x2 - 0.8}]
        rect m1 $x2 [expr {$yc - 0.5}] [lindex $box 0] [expr {$yc + 0.5}]
    } else {
        set x1 [expr {[lindex $bbox 2] + 0.4}]
        set x2 [expr {$x1 + 0.8}]
        set nf [dict get [dict get $parts $name] nf]
        rect m1 [expr {[column_x $box $nf $nf] - 0.1}] [expr {$yc - 0.5}] $x1 [expr {$yc + 0.5}]
    }
    ntap $x1 [lindex $box 1] $x2 [lindex $box 3]
    return [list $x1 $x2]
}

# Strips of a row onto channel buses by net, each strip given as
# {bottom top}: the bottom end on the channel below, the top on the one above
proc strip_drops {row nets below above} {
    dict for {name ends} $nets {
        set bbox [dict get $row $name]
        res_drop $bbox -1 [dict get $below [lindex $ends 0]]
        res_drop $bbox 1 [dict get $above [lindex $ends 1]]
    }
}

# dummy strips shorted on Metal1 and taken up to a bus
proc strip_dummies {row names bus} {
    foreach name $names {
        set bbox [dict get $row $name]
        rect m1 {*}$bbox
        res_drop $bbox 1 $bus
    }
}

# Metal3 bus ends at x as ports, each given as net, channel and index
proc bus_ports {x ports} {
    foreach {net channel index} $ports {
        set bus [dict get $channel $net]
        label_port $net m3 $x [lindex $bus 0] [expr {$x + 1.0}] [lindex $bus 1] $index
    }
}

# Degeneration row, two-row pair, load row and R0 of a stage built like the
# input stage, from the top of its tail bus up to its vdd bus
proc degenerated_stage {tail_bus rs_w rs_l pair_finger pair_l pair_fingers rl_w rl_l r0_w r0_l} {
    set rs_row [resistor_row [expr {[lindex $tail_bus 1] + 1.5}] $rs_w $rs_l $::res_gap rdummy r3 r4]
    set sp_bus [bus [expr {[lindex [dict get $rs_row r3_a] 3] + 1.35}]]
    set sn_bus [next_bus $sp_bus]
    resistor_drops $rs_row r3 r4 $tail_bus $tail_bus $sp_bus $sn_bus

    set pair [pair_array [expr {[lindex $sn_bus 1] + 0.3}] $pair_finger $pair_l $pair_fingers $::unit_gap \
        $sp_bus $sn_bus]
    set outp_top [dict get $pair outp_top]
    set outn_top [dict get $pair outn_top]

    set rl_row [resistor_row [expr {[lindex $outn_top 1] + 1.5}] $rl_w $rl_l $::res_gap ldummy r1 r2]
    set cm_bus [bus [expr {[lindex [dict get $rl_row r1_a] 3] + 1.35}]]
    resistor_drops $rl_row r1 r2 $outp_top $outn_top $cm_bus $cm_bus

    set r0_row [place_row [expr {[lindex $cm_bus 1] + 1.5}] $::res_gap [list r0 [rppd $r0_w $r0_l 1]]]
    set r0_box [dict get $r0_row r0]
    set vdd_bus [list [expr {[lindex $r0_box 3] + 1.35}] [expr {[lindex $r0_box 3] + 1.35 + 2 * $::bus_w}]]
    res_drop $r0_box -1 $cm_bus
    res_drop $r0_box 1 $vdd_bus
    return [dict create rs_row $rs_row sp_bus $sp_bus sn_bus $sn_bus pair $pair rl_row $rl_row \
        cm_bus $cm_bus r0_box $r0_box vdd_bus $vdd_bus]
}

# ----------------------------------------------------------------------------
# Strip chains and Metal4 ports (hb_atten, hb_pulldown)
# ----------------------------------------------------------------------------

# Metal2 head of a strip drawn with vias 1 (side 1 top, -1 bottom), as the
# kit's generator places it
proc strip_head {bbox side} {
    lassign $bbox x1 y1 x2 y2
    if {$side > 0} {
        return [list [expr {$x1 + 0.07}] [expr {$y2 - 0.375}] [expr {$x2 - 0.07}] [expr {$y2 - 0.005}]]
    }
    return [list [expr {$x1 + 0.07}] [expr {$y1 + 0.005}] [expr {$x2 - 0.07}] [expr {$y1 + 0.375}]]
}

# neighbouring strips in series, joined on Metal2 at the top first, then
# at the bottom, and so on
proc strip_chain {row names} {
    set side 1
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        lassign [strip_head [dict get $row $a] $side] x1 y1
        lassign [strip_head [dict get $row $b] $side] - - x2 y2
        rect m2 $x1 $y1 $x2 $y2
        set side [expr {-$side}]
    }
}

# Metal2 from a strip head straight down (side -1) or up (side 1) to y
proc head_to {bbox side y} {
    lassign [strip_head $bbox $side] x1 y1 x2 y2
    rect m2 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
}

# Metal4 pad with plates and vias down to the layer from (m1, m2 or m3)
proc pad_stack {x1 y1 x2 y2 {from m2}} {
    set layers [lrange {m1 m2 m3 m4} [lsearch {m1 m2 m3 m4} $from] end]
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach via [lrange {via1 via2 via3} end-[expr {[llength $layers] - 2}] end] {
        rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# port on a Metal4 pad, where the assembly drops its via4
proc port_pad {name x1 y1 x2 y2 index {from m2}} {
    pad_stack $x1 $y1 $x2 $y2 $from
    label_port $name m4 $x1 $y1 $x2 $y2 $index
}

# ----------------------------------------------------------------------------
# Mirrored halves (hb_inswitch, hb_tap, hb_inhold)
# ----------------------------------------------------------------------------
# These cells are drawn about the axis y = 0, the p half north of it (side
# 1) and the n half south of it (side -1). The procedures take every y as
# for the north half and reflect it for the south one.

proc side_span {side y1 y2} {
    if {$side > 0} {
        return [list $y1 $y2]
    }
    return [list [expr {-$y2}] [expr {-$y1}]]
}

proc side_rect {side layer x1 y1 x2 y2} {
    lassign [side_span $side $y1 $y2] low high
    rect $layer $x1 $low $x2 $high
}

proc side_box {side box} {
    lassign $box x1 y1 x2 y2
    lassign [side_span $side $y1 $y2] low high
    return [list $x1 $low $x2 $high]
}

# Row of gencells from x, each part with its box from y up to y plus its
# height. Returns the boxes in north coordinates.
proc side_row {side x y gap parts} {
    set boxes [dict create]
    foreach {name part} $parts {
        set low [expr {$side > 0 ? $y : -($y + [dict get $part height])}]
        set box [side_box $side [dict get [place_from $x $low 0 [list $name $part]] $name]]
        dict set boxes $name $box
        set x [expr {[lindex $box 2] + $gap}]
    }
    return $boxes
}

# strips of a row in series, joined on Metal2 at the outer end first, then
# at the axis end, and so on
proc side_chain {side row names} {
    set end 1
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        lassign [strip_head [dict get $row $a] $end] x1 y1
        lassign [strip_head [dict get $row $b] $end] - - x2 y2
        side_rect $side m2 $x1 $y1 $x2 $y2
        set end [expr {-$end}]
    }
}

# Transmission-gate device with its gate contacts toward the axis. vias 100
# puts Metal2 along every column; with vias 0 the columns stay on Metal1.
proc gate_part {type w l nf side vias} {
    set options [expr {$side > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    lappend options viasrc $vias viadrn $vias
    if {$type eq "pmos"} {
        set part [pmos $w $l $nf $options]
        dict set part height [expr {$w + 1.24}]
    } else {
        set part [mos $w $l $nf $options]
        dict set part height [expr {$w + 0.55}]
    }
    dict set part vias $vias
    return $part
}

# Metal3 bus, doubled on Metal2 where stacked
proc side_bus {side x1 x2 bus stacked} {
    lassign $bus y1 y2
    side_rect $side m3 $x1 $y1 $x2 $y2
    if {$stacked} {
        side_rect $side m2 $x1 $y1 $x2 $y2
        side_rect $side via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Columns of a placed device onto the buses of its half: even columns rise
# to the outer bus, odd ones fall across the gate strip to the inner bus.
# The gate strip is widened toward the axis and run out to a Metal1 drop
# at xdrop, which reaches the axis.
proc gate_columns {side box part outer inner xdrop} {
    lassign [inner $box $part] x1 y1 x2
    set nf  [dict get $part nf]
    set top [expr {$y1 + 0.37 + [dict get $part w]}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xa [expr {[column_x [list $x1 $y1 $x2 $top] $nf $k] - 0.15}]
        set xb [expr {$xa + 0.3}]
        if {[dict get $part vias] == 0} {
            set yv [expr {$k % 2 ? $y1 + 0.5 : $top - 0.4}]
            side_rect $side via1 $xa $yv $xb [expr {$yv + 0.3}]
        }
        if {$k % 2 == 0} {
            side_rect $side m2 $xa [expr {$top - 0.5}] $xb [lindex $outer 1]
            side_rect $side via2 $xa [expr {[lindex $outer 0] + 0.1}] $xb [expr {[lindex $outer 1] - 0.1}]
        } else {
            side_rect $side m2 $xa [lindex $inner 0] $xb [expr {$y1 + 0.87}]
            side_rect $side via2 $xa [expr {[lindex $inner 0] + 0.1}] $xb [expr {[lindex $inner 1] - 0.1}]
        }
    }
    side_rect $side m1 [expr {min($x1 + 0.15, $xdrop - 0.25)}] [expr {$y1 - 0.4}] \
        [expr {max($x2 - 0.15, $xdrop + 0.25)}] [expr {$y1 + 0.23}]
    side_rect $side m1 [expr {$xdrop - 0.25}] 0 [expr {$xdrop + 0.25}] [expr {$y1 + 0.23}]
}

# Both halves of a transmission gate from x = 0 at the west edge, NMOS
# west of PMOS. Side a lands on the outer buses, which end at the devices,
# with its pads on the west edge; side b on the inner buses and the east
# edge. en (Metal3) and enb (Metal2) meet on the axis and rise east of the
# well tie, over which vdd rises. Every riser runs the whole height, so
# that both halves see the same Metal4. Each device is {w l nf}. Returns a
# dict with the pads by port, the ring box, and the x span of the south
# edge left free of Metal4.
proc gate_halves {nmos pmos inner_w outer_w stacked vias} {
    lassign $nmos nmos_w nmos_l nmos_nf
    lassign $pmos pmos_w pmos_l pmos_nf
    set riser_w 1.5
    set vdd_w   3.0
    set pad_w   2.0
    set pad_gap 0.6
    set ndrop_x [expr {$pad_w + $pad_gap}]
    set from    [expr {$stacked ? "m2" : "m3"}]

    set axis_h [expr {$::gate_bus_w / 2.0 + 0.15}]
    set inner  [list [expr {$axis_h + 0.5}] [expr {$axis_h + 0.5 + $inner_w}]]
    set row_y  [expr {[lindex $inner 1] + 0.8}]
    set active [expr {$row_y + 0.37 + max($nmos_w, $pmos_w)}]
    set outer  [list [expr {$active + 0.6}] [expr {$active + 0.6 + $outer_w}]]
    set ring_y [expr {[lindex $outer 1] + 1.6}]
    set edge   [expr {$ring_y + $::ring_w}]

    # devices and their columns
    foreach side {1 -1} half {p n} {
        set nmos_part [gate_part nmos $nmos_w $nmos_l $nmos_nf $side $vias]
        set pmos_part [gate_part pmos $pmos_w $pmos_l $pmos_nf $side $vias]
        set nmos_box [dict get [side_row $side [expr {$ndrop_x + 0.5}] $row_y 0 \
            [list mn_$half $nmos_part]] mn_$half]
        set pmos_box [dict get [side_row $side [expr {[lindex $nmos_box 2] + 1.5}] [expr {$row_y - 0.25}] 0 \
            [list mp_$half $pmos_part]] mp_$half]
        set pdrop_x [expr {[lindex [inner $pmos_box $pmos_part] 0] - 0.5}]
        gate_columns $side $nmos_box $nmos_part $outer $inner $ndrop_x
        gate_columns $side $pmos_box $pmos_part $outer $inner $pdrop_x
    }
    set pmos_inner [inner $pmos_box $pmos_part]
    set outer_x2 [expr {[column_x $pmos_inner $pmos_nf [expr {$pmos_nf - $pmos_nf % 2}]] + 0.15}]
    set inner_x1 [expr {[column_x $nmos_box $nmos_nf 1] - 0.15}]

    # well and its tie
    set tie_x1 [expr {[lindex $pmos_box 2] + 0.4}]
    set tie_x2 [expr {$tie_x1 + 0.8}]
    set vdd_x  [expr {($tie_x1 + $tie_x2) / 2.0}]
    set well_y [expr {max([lindex $pmos_box 3], $active + 0.7)}]
    rect nwell [lindex $pmos_box 0] -$well_y [expr {$tie_x2 + 0.7}] $well_y
    ntap $tie_x1 -$active $tie_x2 $active
    foreach side {1 -1} {
        pad_stack {*}[side_box $side [list $tie_x1 [expr {$row_y + 0.37}] $tie_x2 $active]] m1
    }

    # gate lines on the axis
    set en_x  [expr {$vdd_x + $vdd_w / 2.0 + $pad_gap + $riser_w / 2.0}]
    set enb_x [expr {$en_x + $riser_w + $pad_gap}]
    foreach layer {m1 via1 m2 via2} inset {0 0.1 0 0.1} {
        rect $layer [expr {$ndrop_x - 0.25 + $inset}] [expr {$inset - $axis_h}] \
            [expr {$ndrop_x + 0.25 - $inset}] [expr {$axis_h - $inset}]
    }
    rect m3 [expr {$ndrop_x - 0.25}] -$axis_h [expr {$en_x + 0.4}] $axis_h
    pad_stack [expr {$en_x - 0.4}] -$axis_h [expr {$en_x + 0.4}] $axis_h m3
    rect m2 [expr {$pdrop_x - 0.25}] -$axis_h [expr {$enb_x + 0.4}] $axis_h
    rect via1 [expr {$pdrop_x - 0.15}] -0.15 [expr {$pdrop_x + 0.15}] 0.15
    pad_stack [expr {$enb_x - 0.4}] -$axis_h [expr {$enb_x + 0.4}] $axis_h m2

    # buses and their pads
    set b_x1 [expr {$enb_x + $riser_w / 2.0 + $pad_gap}]
    set b_x2 [expr {$b_x1 + $pad_w}]
    set pads [dict create]
    foreach side {1 -1} a {ap an} b {bp bn} {
        side_bus $side 0 $outer_x2 $outer $stacked
        side_bus $side $inner_x1 $b_x2 $inner $stacked
        foreach port [list $a $b] bus [list $outer $inner] x1 [list 0 $b_x1] {
            set yc   [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
            set half [expr {max([lindex $bus 1] - [lindex $bus 0], 1.5) / 2.0}]
            set pad  [side_box $side [list $x1 [expr {$yc - $half}] [expr {$x1 + $pad_w}] [expr {$yc + $half}]]]
            pad_stack {*}$pad $from
            dict set pads $port $pad
        }
    }

    # risers, each with its pad at the north edge
    foreach port {vdd en enb} xc [list $vdd_x $en_x $enb_x] width [list $vdd_w $riser_w $riser_w] {
        vstrip m4 $xc $width -$edge $edge
        dict set pads $port [list [expr {$xc - $width / 2.0}] [expr {$edge - max($width, 1.5)}] \
            [expr {$xc + $width / 2.0}] $edge]
    }

    set ring [list $::ring_w -$ring_y [expr {$b_x2 - $::ring_w}] $ring_y]
    set free [list [expr {$pad_w + $pad_gap}] [expr {$vdd_x - $vdd_w / 2.0 - $pad_gap}]]
    return [dict create pads $pads ring $ring free $free]
}

# Guard ring and ports of a gate_halves cell. The vss pad on the south side
# has a twin on the north side, so that both halves see the same metal.
proc gate_ring_ports {gate} {
    set pads [dict get $gate pads]
    lassign [dict get $gate ring] ring_x1 ring_y1 ring_x2 ring_y2
    guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $::ring_w

    set vss_x [expr {([lindex [dict get $gate free] 0] + [lindex [dict get $gate free] 1]) / 2.0}]
    set vss_y [expr {$ring_y2 + $::ring_w / 2.0}]
    foreach side {1 -1} {
        set pad [side_box $side [list [expr {$vss_x - 1.5}] [expr {$vss_y - 1.5}] [expr {$vss_x + 1.5}] [expr {$vss_y + 1.5}]]]
        pad_stack {*}$pad m1
    }
    dict set pads vss $pad

    foreach port {vdd vss ap an bp bn en enb} index {1 2 3 4 5 6 7 8} {
        label_port $port m4 {*}[dict get $pads $port] $index
    }
}

# ----------------------------------------------------------------------------
# Single devices and Metal4 strips (hb_levelshift, hb_supplyok)
# ----------------------------------------------------------------------------

# One part of the global array part placed with its box's lower left corner
# at x y, its box kept in the global array box
proc put {name x y} {
    global part box
    set box($name) [dict get [place_from $x $y 0 [list $name $part($name)]] $name]
}

proc part_width {name} {
    global part
    return [dict get $part($name) width]
}

# One kit device of the given type with its gate contact below (side -1)
# or above (side 1). The active area sits inset from the gencell's box:
# the PMOS generators draw their n-well round it, and the gate contact
# takes 0.37 um against 0.18 um on the far side.
proc device {type w l nf side} {
    set lv [string match sg13_lv_* $type]
    set pmos [string match *_pmos $type]
    set contacts [expr {$side < 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set part [mos $w $l $nf [concat $contacts {viasrc 100 viadrn 100}]]
    set inset_x [expr {$pmos ? ($lv ? 0.31 : 0.62) : 0.0}]
    set inset_y [expr {$pmos && !$lv ? 0.62 : ($side < 0 ? 0.37 : 0.18)}]
    dict set part device $type
    dict set part width [expr {[dict get $part width] + 2 * $inset_x}]
    dict set part l $l
    dict set part side $side
    dict set part active_inset [list $inset_x $inset_y]
    return $part
}

# active area of a placed device
proc active {bbox part} {
    lassign [dict get $part active_inset] dx dy
    set x1 [expr {[lindex $bbox 0] + $dx}]
    set y1 [expr {[lindex $bbox 1] + $dy}]
    return [list $x1 $y1 [expr {[lindex $bbox 2] - $dx}] [expr {$y1 + [dict get $part w]}]]
}

# x of source or drain column k of a placed device
proc column {bbox part k} {
    set x1 [lindex [active $bbox $part] 0]
    return [expr {$x1 + 0.15 + $k * ([dict get $part l] + 0.38)}]
}

# middle of the active area, where columns and bridges start
proc active_mid {bbox part} {
    lassign [active $bbox $part] - y1 - y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Gate contact strip out to a via1 just beyond the device at xc, then
# Metal2 from there to y
proc gate_tap {bbox part xc y} {
    lassign [active $bbox $part] x1 y1 x2 y2
    set side [dict get $part side]
    set edge [expr {$side < 0 ? $y1 : $y2}]
    set near [expr {$edge + $side * 0.14}]
    set far  [expr {$edge + $side * 0.80}]
    rect m1 [expr {min($x1 + 0.15, $xc - 0.15)}] [expr {min($near, $far)}] \
        [expr {max($x2 - 0.15, $xc + 0.15)}] [expr {max($near, $far)}]
    set via_a [expr {$edge + $side * 0.40}]
    set via_b [expr {$edge + $side * 0.75}]
    vstrip via1 $xc 0.3 [expr {min($via_a, $via_b)}] [expr {max($via_a, $via_b)}]
    set start [expr {$edge + $side * 0.35}]
    vstrip m2 $xc 0.3 [expr {min($start, $y)}] [expr {max($start, $y)}]
}

# Metal2 between column ka of device a and column kb of device b, in the
# active area that both share
proc bridge {bbox_a part_a ka bbox_b part_b kb} {
    lassign [active $bbox_a $part_a] - ya1 - ya2
    lassign [active $bbox_b $part_b] - yb1 - yb2
    set y1 [expr {max($ya1, $yb1) + 0.1}]
    set y2 [expr {min($ya2, $yb2) - 0.1}]
    set xa [column $bbox_a $part_a $ka]
    set xb [column $bbox_b $part_b $kb]
    rect m2 [expr {min($xa, $xb) - 0.1}] $y1 [expr {max($xa, $xb) + 0.1}] $y2
}

# Source column on Metal1 to y on the guard ring. Its Metal2 is widened,
# as a 0.5 um finger would leave it under the minimum area.
proc column_to_ring {bbox part k y} {
    set xc [column $bbox $part $k]
    lassign [active $bbox $part] - y1 - y2
    set mid [expr {($y1 + $y2) / 2.0}]
    vstrip m1 $xc 0.3 [expr {min($mid, $y)}] [expr {max($mid, $y)}]
    vstrip m2 $xc 0.3 $y1 $y2
}

# lv n-well tie with one row of contacts along its middle
proc lv_ntap {x1 y1 x2 y2} {
    tie nsd nsc $x1 $y1 $x2 $y2
}

# Port on a Metal4 strip from x1 to x2, 1.5 um tall and centred on a
# Metal3 bus, with via3 all along the bus
proc strip_port {name bus x1 x2 index} {
    lassign $bus y1 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect m4 $x1 [expr {$yc - 0.75}] $x2 [expr {$yc + 0.75}]
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$y2 - 0.1}]
    label_port $name m4 $x1 [expr {$yc - 0.75}] $x2 [expr {$yc + 0.75}] $index
}
