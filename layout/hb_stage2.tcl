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
require {$bleed_fingers >= 2} "M6 sits between two parts of M7"

set pair_finger  [snap [expr {double($pair_w) / $pair_fingers}]]
set tail_finger  [snap [expr {double($tail_w) / $tail_fingers}]]
set diode_finger [snap [expr {double($diode_w) / $diode_fingers}]]
set take_finger  [snap [expr {double($take_w) / $take_fingers}]]
set rest_finger  [snap [expr {double($rest_w) / $rest_fingers}]]
set bleed_finger [snap [expr {double($bleed_w) / $bleed_fingers}]]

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
set bleed_parts  [list bdummy_l $bleed_dummy m7_a $bleed_a m6 $rest m7_b $bleed_b \
    bdummy_r $bleed_dummy]
set bleed [place_row $bleed_y $unit_gap $bleed_parts]

set bleed_diff  [expr {$bleed_y + 0.18}]
set bleed_top   [expr {$bleed_diff + max($bleed_finger, $rest_finger)}]
set cm2_low     [bus [expr {$bleed_top + 0.55}]]
set ibf_y1      [expr {[lindex $cm2_low 1] + 0.3}]
set ibf_bus     [list $ibf_y1 [expr {$ibf_y1 + $gate_bus_w}]]
set ibf_x [mirror_row $bleed $bleed_parts $bleed_diff $ring_edge $ibf_bus \
    [list m7_a [list $cm2_low via2] m6 [list $ibf_bus via1] m7_b [list $cm2_low via2]]]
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
set mirror_parts [list mdummy_l $mirror_dummy m3_a $tail_half m4 $diode m5 $take m3_b $tail_half \
    mdummy_r $mirror_dummy]
set mirror [place_row $mirror_y $unit_gap $mirror_parts]

set diff_y1    [expr {$mirror_y + 0.18}]
set ib2_y1     [expr {$diff_y1 + max($tail_finger, $diode_finger, $take_finger) + 0.55}]
set ib2_bus    [list $ib2_y1 [expr {$ib2_y1 + $gate_bus_w}]]
set tail_bus   [bus [expr {[lindex $ib2_bus 1] + 0.3}]]
set ib2_x [mirror_row $mirror $mirror_parts $diff_y1 $mirror_edge $ib2_bus \
    [list m3_a [list $tail_bus via2] m4 [list $ib2_bus via1] m5 [list $ibf_bus via1] \
        m3_b [list $tail_bus via2]]]

# ----------------------------------------------------------------------------
# Degeneration, input pair, loads and R0
# ----------------------------------------------------------------------------
# R3 (sp) and R4 (sn), then R1 (outp) and R2 (outn), each two strips of half
# width placed A B B A between two dummies, with the pair between them and R0
# on its own above.

set stage [degenerated_stage $tail_bus $rs_w $rs_l $pair_finger $pair_l $pair_fingers \
    $rl_w $rl_l $r0_w $r0_l]
dict with stage {}
set cm2_bus $cm_bus
lassign [dict get $pair reach] reach_l reach_r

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
pair_buses $pair $sp_bus $sn_bus $rs_x $rl_x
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

guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_w
tap $ring_x1 $mirror_tap $ring_x2 $mirror_edge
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
label_port ib2  m1 [expr {[lindex $ib2_x 0] + 0.15}] $ib2_y1 [expr {[lindex $ib2_x 0] + 1.15}] [lindex $ib2_bus 1] 7
label_port ibf  m1 [expr {[lindex $ibf_x 0] + 0.15}] $ibf_y1 [expr {[lindex $ibf_x 0] + 1.15}] [lindex $ibf_bus 1] 8

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_stage2
quit -noprompt
