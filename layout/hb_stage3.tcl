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
set rs_l           4.86
set rh_w           10
set rh_l           1.71
set rl_w           2
set rl_l           12.845
set tail_w         80
set tail_l         1
set tail_fingers   8
set steer_w        50
set steer_l        1
set steer_fingers  4
set diode_w        6
set diode_l        1
set diode_fingers  1

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set pair_gap       1.0
set strap_w        1.0
set strap_gap      0.6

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
# 0.9 um clears the gate strips of M5 and M6 (top + 0.64) where they are
# the tallest fingers of the row
set ib3_y1    [expr {$diff_y1 + max($tail_finger, $steer_finger, $diode_finger) + 0.9}]
set ib3_bus   [list $ib3_y1 [expr {$ib3_y1 + $gate_bus_w}]]
set vctl_bus  [bus [expr {[lindex $ib3_bus 1] + 0.3}]]
set tsp_bus   [next_bus $vctl_bus]
set tsn_bus   [next_bus $tsp_bus]

# M5 and M6 take vctl up through Metal2 across the ib3 gate bus
set drain(m3) [list $tsp_bus via2]
set drain(m4) [list $tsn_bus via2]
set drain(m5) [list $tsp_bus via2]
set drain(m6) [list $tsn_bus via2]
set drain(m7) [list $ib3_bus via1]
set drains {}
set gates  {}
set index  0
foreach name $tail_order {
    dict set drains t[incr index] $drain($name)
    if {$name in {m5 m6}} {
        dict set gates t$index $vctl_bus
    }
}
set tail_x [mirror_row $tail_row $parts $diff_y1 $ring_edge $ib3_bus $drains $gates]
foreach bus [list $vctl_bus $tsp_bus $tsn_bus] {
    rect m3 [lindex $tail_x 0] [lindex $bus 0] [lindex $tail_x 1] [lindex $bus 1]
}

# ----------------------------------------------------------------------------
# Degeneration resistor
# ----------------------------------------------------------------------------
# R3 (rppd), R8 (rhigh) and R9 (rppd) in series from the tails' sp bus
# below to the pair's sn bus above, between two dummies: R3's top joins
# R8's top on Metal2, R8's bottom joins R9's bottom. The row stands
# wider than the loads' so that no rhigh and rppd marking layers meet.

set rs_gap 1.5
set rs_row [place_row [expr {[lindex $tsn_bus 1] + 1.5}] $rs_gap [list rdummy_l [rppd $rs_w $rs_l 0] \
    r3 [rppd $rs_w $rs_l 1] r8 [rhigh $rh_w $rh_l 1] r9 [rppd $rs_w $rs_l 1] \
    rdummy_r [rppd $rs_w $rs_l 0]]]
set rs_x   [span [dict values $rs_row]]
set sp_bus [bus [expr {[lindex [dict get $rs_row r3] 3] + 1.35}]]
set sn_bus [next_bus $sp_bus]
res_drop [dict get $rs_row r3] -1 $tsp_bus
res_drop [dict get $rs_row r9] 1 $sn_bus

lassign [dict get $rs_row r3] - - - r3_top
lassign [dict get $rs_row r8] - r8_bottom - r8_top
set ra_y [expr {$r3_top - 0.15}]
set rb_y [expr {$r8_bottom + 0.15}]
set r3_x [res_mid [dict get $rs_row r3]]
set r8_x [res_mid [dict get $rs_row r8]]
set r9_x [res_mid [dict get $rs_row r9]]
rect m2 $r3_x [expr {$ra_y - 0.2}] $r8_x [expr {$ra_y + 0.2}]
vstrip m2 $r8_x 0.4 [expr {$r8_top - 0.35}] [expr {$ra_y + 0.2}]
rect m2 $r8_x [expr {$rb_y - 0.2}] $r9_x [expr {$rb_y + 0.2}]

# Tail buses up to the pair's source buses on Metal4, clear of R3. Metal2
# here would meet the tail drains and the pair's source columns.
set pitch   [expr {$strap_w + $strap_gap}]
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
# The units stand 1 um apart because neighbouring drains of M1 and M2 face
# each other, and outp to outn coupling counts twice against the bandwidth.

set pair [pair_array [expr {[lindex $sn_bus 1] + 0.3}] $pair_finger $pair_l $pair_fingers $pair_gap \
    $sp_bus $sn_bus]
set outp_top [dict get $pair outp_top]
set outn_top [dict get $pair outn_top]
lassign [dict get $pair reach] reach_l reach_r

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
# R1 (outp) and R2 (outn) are each two strips of half width in parallel,
# placed A B B A between two dummies.

set rl_row [resistor_row [expr {[lindex $outn_top 1] + 1.5}] $rl_w $rl_l $res_gap ldummy r1 r2]
set rl_x   [span [dict values $rl_row]]

set vdd_bus [list [expr {[lindex [dict get $rl_row r1_a] 3] + 1.35}] \
    [expr {[lindex [dict get $rl_row r1_a] 3] + 1.35 + 2 * $bus_w}]]
resistor_drops $rl_row r1 r2 $outp_top $outn_top $vdd_bus $vdd_bus
pair_buses $pair $sp_bus $sn_bus $join_x $rl_x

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
label_port ib3  m1 [expr {[lindex $tail_x 0] + 0.15}] $ib3_y1 [expr {[lindex $tail_x 0] + 1.15}] [lindex $ib3_bus 1] 7
label_port vctl m3 [lindex $tail_x 0] [lindex $vctl_bus 0] [expr {[lindex $tail_x 0] + 1}] [lindex $vctl_bus 1] 8

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_stage3
quit -noprompt
