# ----------------------------------------------------------------------------
# hb_stage2.tcl : Magic layout of the hogback second stage
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set pair_w         200
set pair_l         0.9
set pair_fingers   20
set rs_w           2
set rs_l           3.793
set rl_w           2
set rl_l           13.62
set r0_w           2
set r0_l           8.33
set tail_w         160
set tail_l         2
set tail_fingers   16
set diode_w        16
set diode_l        2
set diode_fingers  2
set take_w         6.4
set take_l         2
set take_fingers   1
set rest_w         4
set rest_l         2
set rest_fingers   1
set bleed_w        180
set bleed_l        2
set bleed_fingers  45

# ----------------------------------------------------------------------------
# Placement (um)
# ----------------------------------------------------------------------------

set unit_gap       0.34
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
require {$tail_fingers % 2 == 0} "tail_fingers must be even, M4 sits between two halves of M3"
require {$rs_w >= 1.0 && $rl_w >= 1.0} "each resistor is split in two strips of at least 0.5 um"
require {$bleed_fingers >= 2} "M6 sits between two parts of M7"

set pair_finger  [snap [expr {double($pair_w) / $pair_fingers}]]
set tail_finger  [snap [expr {double($tail_w) / $tail_fingers}]]
set diode_finger [snap [expr {double($diode_w) / $diode_fingers}]]
set take_finger  [snap [expr {double($take_w) / $take_fingers}]]
set rest_finger  [snap [expr {double($rest_w) / $rest_fingers}]]
set bleed_finger [snap [expr {double($bleed_w) / $bleed_fingers}]]
set units        [expr {$pair_fingers / 2}]
set unit_h       [expr {$pair_finger + 0.74}]

drc off
load hb_stage2 -silent

# ----------------------------------------------------------------------------
# Bleed mirror
# ----------------------------------------------------------------------------
# M7 in two parts around M6, with a dummy finger at each end. An odd finger
# count leaves the right part one finger short. Sources run down onto the
# guard ring, M7 drains up onto the lower cm2 bus, and the gates join the
# ibf bus above it.

set bleed_y      0.0
set ring_edge    [expr {$bleed_y - 0.5}]
set bleed_left   [expr {($bleed_fingers + 1) / 2}]
set bleed_right  [expr {$bleed_fingers - $bleed_left}]
set bleed_a      [mos $bleed_finger $bleed_l $bleed_left {topc 1 botc 0 viasrc 0 viadrn 100}]
set bleed_b      [mos $bleed_finger $bleed_l $bleed_right {topc 1 botc 0 viasrc 0 viadrn 100}]
set rest         [mos $rest_finger $rest_l $rest_fingers {topc 1 botc 0 viasrc 0 viadrn 100}]
set bleed_dummy  [mos $bleed_finger $bleed_l 1 {topc 1 botc 0 viasrc 0 viadrn 0}]
set bleed [place_row $bleed_y $unit_gap [list bdummy_l $bleed_dummy m7_a $bleed_a \
    m6 $rest m7_b $bleed_b bdummy_r $bleed_dummy]]

set bleed_diff  [expr {$bleed_y + 0.18}]
set bleed_top   [expr {$bleed_diff + max($bleed_finger, $rest_finger)}]
set cm2_low     [bus [expr {$bleed_top + 0.55}]]
set ibf_y1      [expr {[lindex $cm2_low 1] + 0.3}]
set ibf_bus     [list $ibf_y1 [expr {$ibf_y1 + $gate_bus_w}]]
set ibf_x       [span [list [dict get $bleed m7_a] [dict get $bleed m7_b]]]
rect m1 [expr {[lindex $ibf_x 0] + 0.15}] $ibf_y1 [expr {[lindex $ibf_x 1] - 0.15}] [lindex $ibf_bus 1]

foreach {name part} [list m7_a $bleed_a m6 $rest m7_b $bleed_b] {
    set bbox [dict get $bleed $name]
    set nf   [dict get $part nf]
    set top  [expr {$bleed_diff + [dict get $part w]}]
    rect m1 [expr {[lindex $bbox 0] + 0.15}] [expr {$top + 0.14}] [expr {[lindex $bbox 2] - 0.15}] $ibf_y1
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [column_x $bbox $nf $k]
        if {$k % 2} {
            vstrip m1 $xc 0.3 $ring_edge [expr {$top - 0.07}]
        } elseif {$name eq "m6"} {
            vstrip m2 $xc 0.3 [expr {$bleed_diff + 0.03}] [lindex $ibf_bus 1]
            vstrip via1 $xc 0.3 [expr {$ibf_y1 + 0.1}] [expr {[lindex $ibf_bus 1] - 0.1}]
        } else {
            column_to_bus $xc [expr {$bleed_diff + 0.03}] $cm2_low
        }
    }
}
foreach name {bdummy_l bdummy_r} {
    set bbox [dict get $bleed $name]
    rect m1 [lindex $bbox 0] $ring_edge [lindex $bbox 2] [expr {$bleed_diff + $bleed_finger + 0.3}]
}
set bleed_x [span [dict values $bleed]]

# ----------------------------------------------------------------------------
# Tail mirror
# ----------------------------------------------------------------------------
# M3 in two halves around M4 and M5, with a dummy finger at each end, on a
# substrate tie of its own. Sources run down onto the tie, M3 drains up
# onto the tail bus, M5 drains down onto the ibf bus.

set mirror_tap   [expr {[lindex $ibf_bus 1] + 0.4}]
set mirror_edge  [expr {$mirror_tap + $ring_w}]
set mirror_y     [expr {$mirror_edge + 0.5}]
set tail_half    [mos $tail_finger $tail_l [expr {$tail_fingers / 2}] {topc 1 botc 0 viasrc 0 viadrn 100}]
set diode        [mos $diode_finger $diode_l $diode_fingers {topc 1 botc 0 viasrc 0 viadrn 100}]
set take         [mos $take_finger $take_l $take_fingers {topc 1 botc 0 viasrc 0 viadrn 100}]
set mirror_dummy [mos $tail_finger $tail_l 1 {topc 1 botc 0 viasrc 0 viadrn 0}]
set mirror [place_row $mirror_y $unit_gap [list mdummy_l $mirror_dummy m3_a $tail_half \
    m4 $diode m5 $take m3_b $tail_half mdummy_r $mirror_dummy]]

set diff_y1    [expr {$mirror_y + 0.18}]
set ib2_y1     [expr {$diff_y1 + max($tail_finger, $diode_finger, $take_finger) + 0.55}]
set ib2_bus    [list $ib2_y1 [expr {$ib2_y1 + $gate_bus_w}]]
set tail_bus   [bus [expr {[lindex $ib2_bus 1] + 0.3}]]
set ib2_x      [span [list [dict get $mirror m3_a] [dict get $mirror m3_b]]]
rect m1 [expr {[lindex $ib2_x 0] + 0.15}] $ib2_y1 [expr {[lindex $ib2_x 1] - 0.15}] [lindex $ib2_bus 1]

foreach {name part} [list m3_a $tail_half m4 $diode m5 $take m3_b $tail_half] {
    set bbox [dict get $mirror $name]
    set nf   [dict get $part nf]
    set top  [expr {$diff_y1 + [dict get $part w]}]
    rect m1 [expr {[lindex $bbox 0] + 0.15}] [expr {$top + 0.14}] [expr {[lindex $bbox 2] - 0.15}] $ib2_y1
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [column_x $bbox $nf $k]
        if {$k % 2} {
            vstrip m1 $xc 0.3 $mirror_edge [expr {$top - 0.07}]
        } elseif {$name eq "m4"} {
            vstrip m2 $xc 0.3 [expr {$diff_y1 + 0.03}] [lindex $ib2_bus 1]
            vstrip via1 $xc 0.3 [expr {$ib2_y1 + 0.1}] [expr {[lindex $ib2_bus 1] - 0.1}]
        } elseif {$name eq "m5"} {
            vstrip m2 $xc 0.3 $ibf_y1 [expr {$top - 0.03}]
            vstrip via1 $xc 0.3 [expr {$ibf_y1 + 0.1}] [expr {[lindex $ibf_bus 1] - 0.1}]
        } else {
            column_to_bus $xc [expr {$diff_y1 + 0.03}] $tail_bus
        }
    }
}
foreach name {mdummy_l mdummy_r} {
    set bbox [dict get $mirror $name]
    rect m1 [lindex $bbox 0] $mirror_edge [lindex $bbox 2] [expr {$diff_y1 + $tail_finger + 0.3}]
}

# ----------------------------------------------------------------------------
# Degeneration resistors
# ----------------------------------------------------------------------------
# R3 (sp) and R4 (sn) are each two strips of half width in parallel,
# placed A B B A between two dummies.

set rs_strip [rppd [expr {$rs_w / 2.0}] $rs_l 1]
set rs_dummy [rppd [expr {$rs_w / 2.0}] $rs_l 0]
set rs_row [place_row [expr {[lindex $tail_bus 1] + 1.5}] $res_gap [list rdummy_l $rs_dummy \
    r3_a $rs_strip r4_a $rs_strip r4_b $rs_strip r3_b $rs_strip rdummy_r $rs_dummy]]

set sp_bus [bus [expr {[lindex [dict get $rs_row r3_a] 3] + 1.35}]]
set sn_bus [next_bus $sp_bus]
foreach {name net} {r3_a sp r4_a sn r4_b sn r3_b sp} {
    set bbox [dict get $rs_row $name]
    res_drop $bbox -1 $tail_bus
    res_drop $bbox 1 [set ${net}_bus]
}

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# M1 (a) and M2 (b) are two rows of two-finger units with a shared source,
# a dummy unit at each end. Row 2 is row 1 reversed, so both devices have
# their centroid at the middle of the array. Every unit has gate contacts
# at both ends, but a units join the gate bus above their row and b units
# the one below.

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
    set placed [place_row $y $unit_gap $parts]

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

# ----------------------------------------------------------------------------
# Load and common-mode resistors
# ----------------------------------------------------------------------------
# R1 (outp) and R2 (outn) as R3 and R4, then R0 on its own above them.

set rl_strip [rppd [expr {$rl_w / 2.0}] $rl_l 1]
set rl_dummy [rppd [expr {$rl_w / 2.0}] $rl_l 0]
set rl_row [place_row [expr {[lindex $outn_top 1] + 1.5}] $res_gap [list ldummy_l $rl_dummy \
    r1_a $rl_strip r2_a $rl_strip r2_b $rl_strip r1_b $rl_strip ldummy_r $rl_dummy]]

set cm2_bus [bus [expr {[lindex [dict get $rl_row r1_a] 3] + 1.35}]]
foreach {name net} {r1_a outp r2_a outn r2_b outn r1_b outp} {
    set bbox [dict get $rl_row $name]
    res_drop $bbox -1 [set ${net}_top]
    res_drop $bbox 1 $cm2_bus
}

set r0_row [place_row [expr {[lindex $cm2_bus 1] + 1.5}] $res_gap [list r0 [rppd $r0_w $r0_l 1]]]
set r0_box [dict get $r0_row r0]
set vdd_bus [list [expr {[lindex $r0_box 3] + 1.35}] [expr {[lindex $r0_box 3] + 1.35 + 2 * $bus_w}]]
res_drop $r0_box -1 $cm2_bus
res_drop $r0_box 1 $vdd_bus

# ----------------------------------------------------------------------------
# Buses between blocks
# ----------------------------------------------------------------------------
# The lower cm2 bus joins the upper one through a strap beyond the right
# edge of every block above the bleed row.

set rs_x     [span [dict values $rs_row]]
set rl_x     [span [dict values $rl_row]]
set mirror_x [span [dict values $mirror]]
set res_x    [span [concat [dict values $rl_row] [list $r0_box]]]
set cm2_x    [expr {max($reach_r, [lindex $mirror_x 1], [lindex $rs_x 1], [lindex $rl_x 1]) \
    + $strap_gap + $strap_w / 2.0}]
require {$cm2_x + $strap_w / 2.0 < [lindex $ibf_x 1]} "the cm2 strap must land on the lower bus"

rect m3 [expr {min([lindex $mirror_x 0], [lindex $rs_x 0])}] [lindex $tail_bus 0] \
    [expr {max([lindex $mirror_x 1], [lindex $rs_x 1])}] [lindex $tail_bus 1]
rect m3 $reach_l [lindex $sp_bus 0] [expr {max([lindex $active 1], [lindex $rs_x 1])}] [lindex $sp_bus 1]
rect m3 [expr {min([lindex $active 0], [lindex $rs_x 0])}] [lindex $sn_bus 0] $reach_r [lindex $sn_bus 1]
rect m3 $mid_l [lindex $outp_top 0] [expr {max([lindex $active 1], [lindex $rl_x 1])}] [lindex $outp_top 1]
rect m3 [expr {min([lindex $active 0], [lindex $rl_x 0])}] [lindex $outn_top 0] $mid_r [lindex $outn_top 1]
rect m3 [lindex $res_x 0] [lindex $cm2_bus 0] [expr {$cm2_x + $strap_w / 2.0}] [lindex $cm2_bus 1]
rect m3 [expr {[lindex $ibf_x 0] + 0.15}] [lindex $cm2_low 0] [expr {[lindex $ibf_x 1] - 0.15}] [lindex $cm2_low 1]
strap $cm2_x $cm2_low $cm2_bus via2

# R0 lands on cm2 from above and R1, R2 from below, so their Metal4 ends
# are merged over the bus to avoid notches between them
rect m4 [lindex $res_x 0] [lindex $cm2_bus 0] [lindex $res_x 1] [lindex $cm2_bus 1]

# ----------------------------------------------------------------------------
# Guard ring and substrate ties
# ----------------------------------------------------------------------------
# The ring is vss. A tie across the cell under the tail mirror carries its
# sources, and one across the channel between the pair rows keeps every
# pair unit within the latch-up distance of a substrate tie.

set ring_x1 [expr {min($reach_l, [lindex $rs_x 0], [lindex $rl_x 0], [lindex $mirror_x 0], [lindex $bleed_x 0]) - $ring_clear}]
set ring_x2 [expr {max($cm2_x + $strap_w / 2.0, [lindex $rs_x 1], [lindex $rl_x 1], [lindex $bleed_x 1]) + $ring_clear}]
set ring_y1 $ring_edge
set ring_y2 [expr {[lindex $vdd_bus 1] + $ring_clear}]

tap [expr {$ring_x1 - $ring_w}] [expr {$ring_y1 - $ring_w}] [expr {$ring_x2 + $ring_w}] $ring_y1
tap [expr {$ring_x1 - $ring_w}] $ring_y2 [expr {$ring_x2 + $ring_w}] [expr {$ring_y2 + $ring_w}]
tap [expr {$ring_x1 - $ring_w}] $ring_y1 $ring_x1 $ring_y2
tap $ring_x2 $ring_y1 [expr {$ring_x2 + $ring_w}] $ring_y2
tap $ring_x1 $mirror_tap $ring_x2 $mirror_edge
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
label_port ib2  m1 [expr {[lindex $ib2_x 0] + 0.15}] $ib2_y1 [expr {[lindex $ib2_x 0] + 1.15}] [lindex $ib2_bus 1] 7
label_port ibf  m1 [expr {[lindex $ibf_x 0] + 0.15}] $ibf_y1 [expr {[lindex $ibf_x 0] + 1.15}] [lindex $ibf_bus 1] 8

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_stage2
quit -noprompt
