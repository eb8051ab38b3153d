# ----------------------------------------------------------------------------
# hb_stage3.tcl : Magic layout of the hogback output stage
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set pair_w         160
set pair_l         0.45
set pair_fingers   16
set rs_w           2
set rs_l           12.25
set rl_w           2
set rl_l           12.845
set tail_w         80
set tail_l         1
set tail_fingers   8
set steer_w        35
set steer_l        1
set steer_fingers  4
set diode_w        6
set diode_l        1
set diode_fingers  1

# ----------------------------------------------------------------------------
# Placement (um)
# ----------------------------------------------------------------------------

set unit_gap       0.34
set pair_gap       1.0
set res_gap        0.6
set strap_w        1.0
set strap_gap      0.6
set bus_w          1.0
set bus_gap        0.5
set gate_bus_w     0.5
set ring_w         0.8
set ring_clear     1.2

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

require {$pair_fingers % 4 == 0} "pair_fingers must be a multiple of 4 for a common centroid"
require {$tail_fingers % 4 == 0} "tail_fingers must be a multiple of 4, two-finger units in two halves"
require {$steer_fingers % 4 == 0} "steer_fingers must be a multiple of 4, two-finger units in two halves"
require {$rl_w >= 1.0} "each load is split in two strips of at least 0.5 um"

set pair_finger  [snap [expr {double($pair_w) / $pair_fingers}]]
set tail_finger  [snap [expr {double($tail_w) / $tail_fingers}]]
set steer_finger [snap [expr {double($steer_w) / $steer_fingers}]]
set diode_finger [snap [expr {double($diode_w) / $diode_fingers}]]
set units        [expr {$pair_fingers / 2}]
set unit_h       [expr {$pair_finger + 0.74}]

drc off
load hb_stage3 -silent

# ----------------------------------------------------------------------------
# Tails
# ----------------------------------------------------------------------------
# Two-finger units of M3 (a), M4 (b), M5 (c) and M6 (d) in a row that reads
# the same from both ends, with M7 at its middle and a dummy finger at each
# end, so every tail has its centroid at the middle. Sources run down onto
# the guard ring, drains up onto the buses above.

set tail_unit  [mos $tail_finger $tail_l 2 {topc 1 botc 0 viasrc 0 viadrn 100}]
set steer_unit [mos $steer_finger $steer_l 2 {topc 1 botc 0 viasrc 0 viadrn 100}]
set diode      [mos $diode_finger $diode_l $diode_fingers {topc 1 botc 0 viasrc 0 viadrn 100}]
set tail_dummy [mos $tail_finger $tail_l 1 {topc 1 botc 0 viasrc 0 viadrn 0}]

set half {}
for {set i 0} {$i < $tail_fingers / 4} {incr i} {
    lappend half {*}[expr {$i % 2 ? {m4 m3} : {m3 m4}}]
    if {$i == $tail_fingers / 8 - 1 || ($tail_fingers / 4 == 1)} {
        for {set j 0} {$j < $steer_fingers / 4} {incr j} {
            lappend half {*}[expr {$j % 2 ? {m6 m5} : {m5 m6}}]
        }
    }
}
set tail_order [concat $half m7 [lreverse $half]]

set part(m3) $tail_unit
set part(m4) $tail_unit
set part(m5) $steer_unit
set part(m6) $steer_unit
set part(m7) $diode

set tail_y    0.0
set ring_edge [expr {$tail_y - 0.5}]
set parts     [list tdummy_l $tail_dummy]
set index     0
foreach name $tail_order {
    lappend parts t[incr index] $part($name)
}
lappend parts tdummy_r $tail_dummy
set tail_row [place_row $tail_y $unit_gap $parts]

set diff_y1   [expr {$tail_y + 0.18}]
set ib3_y1    [expr {$diff_y1 + max($tail_finger, $steer_finger, $diode_finger) + 0.55}]
set ib3_bus   [list $ib3_y1 [expr {$ib3_y1 + $gate_bus_w}]]
set vctl_bus  [bus [expr {[lindex $ib3_bus 1] + 0.3}]]
set tsp_bus   [next_bus $vctl_bus]
set tsn_bus   [next_bus $tsp_bus]
set tail_x    [span [list [dict get $tail_row t1] [dict get $tail_row t$index]]]
rect m1 [expr {[lindex $tail_x 0] + 0.15}] $ib3_y1 [expr {[lindex $tail_x 1] - 0.15}] [lindex $ib3_bus 1]

set drain_bus(m3) $tsp_bus
set drain_bus(m4) $tsn_bus
set drain_bus(m5) $tsp_bus
set drain_bus(m6) $tsn_bus

set index 0
foreach name $tail_order {
    set bbox [dict get $tail_row t[incr index]]
    set nf   [dict get $part($name) nf]
    set top  [expr {$diff_y1 + [dict get $part($name) w]}]
    set x1   [expr {[lindex $bbox 0] + 0.15}]
    set x2   [expr {[lindex $bbox 2] - 0.15}]

    # M5 and M6 take vctl up through Metal2 across the ib3 gate bus
    if {$name in {m5 m6}} {
        set xc [column_x $bbox $nf 1]
        rect m1 $x1 [expr {$top + 0.14}] $x2 [expr {$top + 0.64}]
        vstrip via1 $xc 0.3 [expr {$top + 0.24}] [expr {$top + 0.54}]
        column_to_bus $xc [expr {$top + 0.19}] $vctl_bus
    } else {
        rect m1 $x1 [expr {$top + 0.14}] $x2 $ib3_y1
    }

    for {set k 0} {$k <= $nf} {incr k} {
        set xc [column_x $bbox $nf $k]
        if {$k % 2} {
            vstrip m1 $xc 0.3 $ring_edge [expr {$top - 0.07}]
        } elseif {$name eq "m7"} {
            vstrip m2 $xc 0.3 [expr {$diff_y1 + 0.03}] [lindex $ib3_bus 1]
            vstrip via1 $xc 0.3 [expr {$ib3_y1 + 0.1}] [expr {[lindex $ib3_bus 1] - 0.1}]
        } else {
            column_to_bus $xc [expr {$diff_y1 + 0.03}] $drain_bus($name)
        }
    }
}
foreach name {tdummy_l tdummy_r} {
    set bbox [dict get $tail_row $name]
    rect m1 [lindex $bbox 0] $ring_edge [lindex $bbox 2] [expr {$diff_y1 + $tail_finger + 0.3}]
}
foreach bus [list $vctl_bus $tsp_bus $tsn_bus] {
    rect m3 [lindex $tail_x 0] [lindex $bus 0] [lindex $tail_x 1] [lindex $bus 1]
}

# ----------------------------------------------------------------------------
# Degeneration resistor
# ----------------------------------------------------------------------------
# R3 from the tails' sp bus below to the pair's sn bus above, between two
# dummies.

set rs_row [place_row [expr {[lindex $tsn_bus 1] + 1.5}] $res_gap [list rdummy_l [rppd $rs_w $rs_l 0] \
    r3 [rppd $rs_w $rs_l 1] rdummy_r [rppd $rs_w $rs_l 0]]]
set rs_x   [span [dict values $rs_row]]
set sp_bus [bus [expr {[lindex [dict get $rs_row r3] 3] + 1.35}]]
set sn_bus [next_bus $sp_bus]
res_drop [dict get $rs_row r3] -1 $tsp_bus
res_drop [dict get $rs_row r3] 1 $sn_bus

# Tail buses up to the pair's source buses on Metal4, clear of R3. Metal2
# here would meet the tail drains and the pair's source columns.
set pitch [expr {$strap_w + $strap_gap}]
set join_sp [expr {[lindex $rs_x 1] + $strap_gap + $strap_w / 2.0}]
set join_sn [expr {$join_sp + $pitch}]
foreach side {-1 1} {
    foreach xc [list [expr {$side * $join_sp}] [expr {$side * $join_sn}]] \
            low [list $tsp_bus $tsn_bus] high [list $sp_bus $sn_bus] {
        vstrip m4 $xc $strap_w [lindex $low 0] [lindex $high 1]
        foreach bus [list $low $high] {
            vstrip via3 $xc [expr {$strap_w - 0.2}] [expr {[lindex $bus 0] + 0.1}] [expr {[lindex $bus 1] - 0.1}]
        }
    }
}
set join_x [list [expr {-$join_sn - $strap_w / 2.0}] [expr {$join_sn + $strap_w / 2.0}]]

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# M1 (a) and M2 (b) are two rows of two-finger units with a shared source,
# a dummy unit at each end. Row 2 is row 1 reversed, so both devices have
# their centroid at the middle of the array. a units join the gate bus
# above their row and b units the one below. The units stand 1 um apart
# because neighbouring drains of M1 and M2 face each other, and outp to
# outn coupling counts twice against the bandwidth.

set unit       [mos $pair_finger $pair_l 2 {topc 1 botc 1 viasrc 100 viadrn 100}]
set pair_dummy [mos $pair_finger $pair_l 2 {topc 1 botc 1 viasrc 0 viadrn 0}]

set pattern {}
for {set i 0} {$i < $units} {incr i} {
    lappend pattern [expr {$i % 4 == 0 || $i % 4 == 3 ? "a" : "b"}]
}
set row1_y [expr {[lindex $sn_bus 1] + 0.3}]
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

foreach row {1 2} y [list $row1_y $row2_y] order [list $pattern [lreverse $pattern]] {
    set parts [list pdummy${row}_l $pair_dummy]
    set index 0
    foreach side $order {
        lappend parts u${row}_[incr index] $unit
    }
    lappend parts pdummy${row}_r $pair_dummy
    set placed [place_row $y $pair_gap $parts]

    set gate_a($row) [list [expr {$y + $unit_h + 0.18}] [expr {$y + $unit_h + 0.18 + $gate_bus_w}]]
    set gate_b($row) [list [expr {$y - 0.18 - $gate_bus_w}] [expr {$y - 0.18}]]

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

# ----------------------------------------------------------------------------
# Pair straps
# ----------------------------------------------------------------------------
# Metal2 straps beside the rows join the rows' gate buses and the buses
# between the rows to the outer ones: inp, outp, sp on the left and inn,
# outn, sn on the right, innermost first.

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

rect m3 $reach_l [lindex $sp_bus 0] [expr {max([lindex $active 1], [lindex $join_x 1])}] [lindex $sp_bus 1]
rect m3 [expr {min([lindex $active 0], [lindex $join_x 0])}] [lindex $sn_bus 0] $reach_r [lindex $sn_bus 1]

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
# R1 (outp) and R2 (outn) are each two strips of half width in parallel,
# placed A B B A between two dummies.

set rl_strip [rppd [expr {$rl_w / 2.0}] $rl_l 1]
set rl_dummy [rppd [expr {$rl_w / 2.0}] $rl_l 0]
set rl_row [place_row [expr {[lindex $outn_top 1] + 1.5}] $res_gap [list ldummy_l $rl_dummy \
    r1_a $rl_strip r2_a $rl_strip r2_b $rl_strip r1_b $rl_strip ldummy_r $rl_dummy]]
set rl_x   [span [dict values $rl_row]]

set vdd_bus [list [expr {[lindex [dict get $rl_row r1_a] 3] + 1.35}] \
    [expr {[lindex [dict get $rl_row r1_a] 3] + 1.35 + 2 * $bus_w}]]
foreach {name net} {r1_a outp r2_a outn r2_b outn r1_b outp} {
    set bbox [dict get $rl_row $name]
    res_drop $bbox -1 [set ${net}_top]
    res_drop $bbox 1 $vdd_bus
}

rect m3 $mid_l [lindex $outp_top 0] [expr {max([lindex $active 1], [lindex $rl_x 1])}] [lindex $outp_top 1]
rect m3 [expr {min([lindex $active 0], [lindex $rl_x 0])}] [lindex $outn_top 0] $mid_r [lindex $outn_top 1]

# ----------------------------------------------------------------------------
# Guard ring and substrate ties
# ----------------------------------------------------------------------------
# The ring is vss. A tap across the channel between the pair rows keeps
# every pair unit within the latch-up distance of a substrate tie.

set tail_span [span [dict values $tail_row]]
set ring_x1 [expr {min($reach_l, [lindex $rs_x 0], [lindex $rl_x 0], [lindex $tail_span 0]) - $ring_clear}]
set ring_x2 [expr {max($reach_r, [lindex $rs_x 1], [lindex $rl_x 1], [lindex $tail_span 1]) + $ring_clear}]
set ring_y1 $ring_edge
set ring_y2 [expr {[lindex $vdd_bus 1] + $ring_clear}]

tap [expr {$ring_x1 - $ring_w}] [expr {$ring_y1 - $ring_w}] [expr {$ring_x2 + $ring_w}] $ring_y1
tap [expr {$ring_x1 - $ring_w}] $ring_y2 [expr {$ring_x2 + $ring_w}] [expr {$ring_y2 + $ring_w}]
tap [expr {$ring_x1 - $ring_w}] $ring_y1 $ring_x1 $ring_y2
tap $ring_x2 $ring_y1 [expr {$ring_x2 + $ring_w}] $ring_y2
set channel_tap [expr {[lindex $gate_a(1) 1] + 0.35}]
tap $ring_x1 $channel_tap $ring_x2 [expr {$channel_tap + 0.6}]

foreach row {1 2} {
    lassign $dummies($row) bbox_l bbox_r
    set yc [expr {([lindex $bbox_l 1] + [lindex $bbox_l 3]) / 2.0}]
    rect m1 $ring_x1 [expr {$yc - 0.5}] [lindex $bbox_l 0] [expr {$yc + 0.5}]
    rect m1 [lindex $bbox_r 2] [expr {$yc - 0.5}] $ring_x2 [expr {$yc + 0.5}]
}
foreach row [list $rs_row $rl_row] prefix {rdummy ldummy} {
    res_dummy_tie [dict get $row ${prefix}_l] $ring_x1
    res_dummy_tie [dict get $row ${prefix}_r] $ring_x2
}
rect m3 $ring_x1 [lindex $vdd_bus 0] $ring_x2 [lindex $vdd_bus 1]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set strap_mid_a [expr {([lindex $gate_a(1) 1] + [lindex $gate_a(2) 0]) / 2.0}]
set strap_mid_b [expr {([lindex $gate_b(1) 1] + [lindex $gate_b(2) 0]) / 2.0}]
set gap_l       [expr {($left(0) + $left(1)) / 2.0}]
set gap_r       [expr {($right(0) + $right(1)) / 2.0}]
label_port vdd  m3 $ring_x1 [lindex $vdd_bus 0] [expr {$ring_x1 + 1}] [lindex $vdd_bus 1] 1
label_port vss  m1 $ring_x1 [expr {$ring_y1 - 0.2}] [expr {$ring_x1 + 1}] [expr {$ring_y1 - 0.05}] 2
label_port inp  m2 [expr {$left(0) - 0.3}] [expr {$strap_mid_a - 0.3}] [expr {$left(0) + 0.3}] [expr {$strap_mid_a + 0.3}] 3
label_port inn  m2 [expr {$right(0) - 0.3}] [expr {$strap_mid_b - 0.3}] [expr {$right(0) + 0.3}] [expr {$strap_mid_b + 0.3}] 4
label_port outp m3 [expr {$gap_l - 0.2}] [lindex $outp_top 0] [expr {$gap_l + 0.2}] [lindex $outp_top 1] 5
label_port outn m3 [expr {$gap_r - 0.2}] [lindex $outn_top 0] [expr {$gap_r + 0.2}] [lindex $outn_top 1] 6
label_port ib3  m1 [expr {[lindex $tail_x 0] + 0.15}] $ib3_y1 [expr {[lindex $tail_x 0] + 1.15}] [lindex $ib3_bus 1] 7
label_port vctl m3 [lindex $tail_x 0] [lindex $vctl_bus 0] [expr {[lindex $tail_x 0] + 1}] [lindex $vctl_bus 1] 8

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_stage3
quit -noprompt
