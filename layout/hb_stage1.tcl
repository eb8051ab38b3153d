# ----------------------------------------------------------------------------
# hb_stage1.tcl : Magic layout of the hogback input stage
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set pair_w         400
set pair_l         0.9
set pair_fingers   40
set rs_w           16
set rs_l           1.688
set rl_w           4
set rl_l           19.76
set r0_w           4
set r0_l           6.4
set tail_w         320
set tail_l         2
set tail_fingers   32
set diode_w        16
set diode_l        2
set diode_fingers  2

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set strap_w        1.0
set strap_gap      0.6

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

require {$pair_fingers % 4 == 0} "pair_fingers must be a multiple of 4 for a common centroid"
require {$tail_fingers % 2 == 0} "tail_fingers must be even, M4 sits between two halves of M3"
require {$rs_w >= 1.0 && $rl_w >= 1.0} "each resistor is split in two strips of at least 0.5 um"

set pair_finger  [snap [expr {double($pair_w) / $pair_fingers}]]
set tail_finger  [snap [expr {double($tail_w) / $tail_fingers}]]
set diode_finger [snap [expr {double($diode_w) / $diode_fingers}]]

drc off
load hb_stage1 -silent

# ----------------------------------------------------------------------------
# Tail mirror
# ----------------------------------------------------------------------------
# M3 in two halves around M4, with a dummy finger at each end. Sources run
# down onto the guard ring, drains up onto the tail bus.

set mirror_y     0.0
set ring_edge    [expr {$mirror_y - 0.5}]
set tail_half    [mos $tail_finger $tail_l [expr {$tail_fingers / 2}] {topc 1 botc 0 viasrc 0 viadrn 100}]
set diode        [mos $diode_finger $diode_l $diode_fingers {topc 1 botc 0 viasrc 0 viadrn 100}]
set mirror_dummy [mos $tail_finger $tail_l 1 {topc 1 botc 0 viasrc 0 viadrn 0}]
set mirror_parts [list mdummy_l $mirror_dummy m3_a $tail_half m4 $diode m3_b $tail_half \
    mdummy_r $mirror_dummy]
set mirror [place_row $mirror_y $unit_gap $mirror_parts]

set diff_y1    [expr {$mirror_y + 0.18}]
set ib1_y1     [expr {$diff_y1 + max($tail_finger, $diode_finger) + 0.55}]
set ib1_bus    [list $ib1_y1 [expr {$ib1_y1 + $gate_bus_w}]]
set tail_bus   [bus [expr {[lindex $ib1_bus 1] + 0.3}]]
set ib1_x [mirror_row $mirror $mirror_parts $diff_y1 $ring_edge $ib1_bus \
    [list m3_a [list $tail_bus via2] m4 [list $ib1_bus via1] m3_b [list $tail_bus via2]]]

# ----------------------------------------------------------------------------
# Degeneration, input pair, loads and R0
# ----------------------------------------------------------------------------
# R3 (sp) and R4 (sn), then R1 (outp) and R2 (outn), each two strips of half
# width placed A B B A between two dummies, with the pair between them and R0
# on its own above.

set stage [degenerated_stage $tail_bus $rs_w $rs_l $pair_finger $pair_l $pair_fingers \
    $rl_w $rl_l $r0_w $r0_l]
dict with stage {}
set cm1_bus $cm_bus
lassign [dict get $pair reach] reach_l reach_r

# ----------------------------------------------------------------------------
# Buses between blocks
# ----------------------------------------------------------------------------

set rs_x     [span [dict values $rs_row]]
set rl_x     [span [dict values $rl_row]]
set mirror_x [span [dict values $mirror]]
set res_x    [span [concat [dict values $rl_row] [list $r0_box]]]

rect m3 [expr {min([lindex $mirror_x 0], [lindex $rs_x 0])}] [lindex $tail_bus 0] \
    [expr {max([lindex $mirror_x 1], [lindex $rs_x 1])}] [lindex $tail_bus 1]
pair_buses $pair $sp_bus $sn_bus $rs_x $rl_x
rect m3 [lindex $res_x 0] [lindex $cm1_bus 0] [lindex $res_x 1] [lindex $cm1_bus 1]

# R0 lands on cm1 from above and R1, R2 from below, so their Metal4 ends
# are merged over the bus to avoid notches between them
rect m4 [lindex $res_x 0] [lindex $cm1_bus 0] [lindex $res_x 1] [lindex $cm1_bus 1]

# ----------------------------------------------------------------------------
# Guard ring and substrate ties
# ----------------------------------------------------------------------------
# The ring is vss. A tap across the channel between the pair rows keeps
# every pair unit within the latch-up distance of a substrate tie.

set ring_x1 [expr {min($reach_l, [lindex $rs_x 0], [lindex $rl_x 0], [lindex $mirror_x 0]) - $ring_clear}]
set ring_x2 [expr {max($reach_r, [lindex $rs_x 1], [lindex $rl_x 1], [lindex $mirror_x 1]) + $ring_clear}]
set ring_y1 $ring_edge
set ring_y2 [expr {[lindex $vdd_bus 1] + $ring_clear}]

guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_w
pair_ring_ties $pair $ring_x1 $ring_x2
foreach row [list $rs_row $rl_row] prefix {rdummy ldummy} {
    res_dummy_tie [dict get $row ${prefix}_l] $ring_x1
    res_dummy_tie [dict get $row ${prefix}_r] $ring_x2
}
rect m3 $ring_x1 [lindex $vdd_bus 0] $ring_x2 [lindex $vdd_bus 1]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

label_port vdd  m3 $ring_x1 [lindex $vdd_bus 0] [expr {$ring_x1 + 1}] [lindex $vdd_bus 1] 1
label_port vss  m1 $ring_x1 [expr {$ring_y1 - 0.2}] [expr {$ring_x1 + 1}] [expr {$ring_y1 - 0.05}] 2
pair_ports $pair 3
label_port ib1  m1 [expr {[lindex $ib1_x 0] + 0.15}] $ib1_y1 [expr {[lindex $ib1_x 0] + 1.15}] [lindex $ib1_bus 1] 7

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_stage1
quit -noprompt
