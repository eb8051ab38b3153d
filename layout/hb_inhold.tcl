# ----------------------------------------------------------------------------
# hb_inhold.tcl : Magic layout of the input hold
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set res_w          0.5
set res_l          295

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set strips         9
set ring_clear     1.6
set axis_gap       0.6

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

require {$strips % 2 == 1} "strips must be odd, so that each chain ends at the outer edge"

set strip_l [snap [expr {double($res_l) / $strips}]]

drc off
load hb_inhold -silent

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# R1 (vdd to mid) and R3 (mid to ap) north of the axis, R2 (mid to vss) and
# R4 (mid to an) mirrored south of it. Each is a chain of strips that starts
# at the middle of its row on the axis side, where mid joins all four, and
# runs outward to the row end. A dummy strip stands at each end.

set strip [rppd $res_w $strip_l 1]
set blank [rppd $res_w $strip_l 0]
dict set strip height [expr {$strip_l + 0.86}]
dict set blank height [expr {$strip_l + 0.86}]

foreach side {1 -1} divider {r1 r2} hold {r3 r4} {
    set parts [list ${divider}_dummy $blank]
    set chain($divider) {}
    set chain($hold) {}
    for {set k 1} {$k <= $strips} {incr k} {
        set parts [linsert $parts 2 ${divider}_$k $strip]
        lappend parts ${hold}_$k $strip
        lappend chain($divider) ${divider}_$k
        lappend chain($hold) ${hold}_$k
    }
    lappend parts ${hold}_dummy $blank
    set row($side) [side_row $side 0 $axis_gap $res_gap $parts]
    side_chain $side $row($side) $chain($divider)
    side_chain $side $row($side) $chain($hold)
}

# mid across the axis, over the first strip of every chain
lassign [strip_head [dict get $row(1) r1_1] -1] mid_x1 - - mid_y
lassign [strip_head [dict get $row(1) r3_1] -1] - - mid_x2
rect m2 $mid_x1 -$mid_y $mid_x2 $mid_y

set row_x [span [dict values $row(1)]]
set row_top [row_top $row(1)]

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

set ring_x1 [expr {[lindex $row_x 0] - $ring_clear}]
set ring_x2 [expr {[lindex $row_x 1] + $ring_clear}]
set ring_y2 [expr {$row_top + $ring_clear}]
set ring_y1 -$ring_y2
guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_w
foreach side {1 -1} divider {r1 r2} hold {r3 r4} {
    res_dummy_tie [side_box $side [dict get $row($side) ${divider}_dummy]] $ring_x1
    res_dummy_tie [side_box $side [dict get $row($side) ${hold}_dummy]] $ring_x2
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# vdd and vss come off the last divider strips at the north and south edges,
# vss on the ring itself. ap and an run on Metal2 from the last hold strips
# over the dummies to the east edge.

set edge [expr {$ring_y2 + $ring_w / 2.0}]
foreach side {1 -1} port {vdd vss} index {1 2} from {m2 m1} {
    set box [dict get $row($side) r[expr {$side > 0 ? 1 : 2}]_$strips]
    lassign [strip_head $box 1] x1 y1 x2
    set xc [expr {($x1 + $x2) / 2.0}]
    side_rect $side m2 $x1 $y1 $x2 $edge
    set pad [side_box $side [list [expr {$xc - 1.5}] [expr {$edge - 1.5}] [expr {$xc + 1.5}] [expr {$edge + 1.5}]]]
    pad_stack {*}$pad $from
    label_port $port m4 {*}$pad $index
}

set pad_x2 [expr {$ring_x2 + $ring_w}]
foreach side {1 -1} port {ap an} index {3 4} {
    set box [dict get $row($side) r[expr {$side > 0 ? 3 : 4}]_$strips]
    lassign [strip_head $box 1] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    side_rect $side m2 $x1 $y1 $pad_x2 $y2
    set pad [side_box $side [list [expr {$pad_x2 - 2.0}] [expr {$yc - 1.0}] $pad_x2 [expr {$yc + 1.0}]]]
    pad_stack {*}$pad m2
    label_port $port m4 {*}$pad $index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_inhold
quit -noprompt
