# ----------------------------------------------------------------------------
# hb_levelshift.tcl : Magic layout of both level shifters
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set inv_p_w        1
set inv_p_l        0.13
set inv_n_w        0.5
set inv_n_l        0.13
set ok_p_w         1
set ok_p_l         0.4
set ok_n_w         0.5
set ok_n_l         0.45
set limit_w        0.5
set limit_l        5
set cross_w        1
set cross_l        0.4
set input_w        1
set input_l        0.45
set enable_w       1
set enable_l       0.45
set force_w        1
set force_l        0.45
set skew_w         3
set skew_l         3
set buffer_p_w     1
set buffer_p_l     0.4
set buffer_n_w     0.5
set buffer_n_l     0.45
set driver_p_w     8
set driver_p_l     0.4
set driver_n_w     4
set driver_n_l     0.45
set driver_fingers 2

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set bus_w          0.6
set bus_gap        0.4
set strap_w        0.4
set strap_gap      0.4

# ----------------------------------------------------------------------------
# Forced state
# ----------------------------------------------------------------------------
# hb_levelshift rests with xb low (out low). With LEVELSHIFT_ON set, the
# same drawing rests with x low (out high) and is written as hb_levelshift_on.

set cell  hb_levelshift
set rest  xb
set other x
if {[info exists ::env(LEVELSHIFT_ON)] && $::env(LEVELSHIFT_ON)} {
    set cell  hb_levelshift_on
    set rest  x
    set other xb
}

drc off
load $cell -silent

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

set driver_finger_p [expr {double($driver_p_w) / $driver_fingers}]
set driver_finger_n [expr {double($driver_n_w) / $driver_fingers}]

set part(m1)  [device sg13_lv_pmos $inv_p_w $inv_p_l 1 -1]
set part(m2)  [device sg13_lv_nmos $inv_n_w $inv_n_l 1 -1]
set part(m3)  [device sg13_hv_pmos $ok_p_w $ok_p_l 1 1]
set part(m4)  [device sg13_hv_nmos $ok_n_w $ok_n_l 1 -1]
set part(m5)  [device sg13_hv_pmos $limit_w $limit_l 1 1]
set part(m6)  [device sg13_hv_pmos $cross_w $cross_l 1 1]
set part(m7)  [device sg13_hv_nmos $input_w $input_l 1 -1]
set part(m8)  [device sg13_hv_nmos $enable_w $enable_l 1 -1]
set part(m9)  $part(m5)
set part(m10) $part(m6)
set part(m11) $part(m7)
set part(m12) $part(m8)
set part(m13) [device sg13_hv_nmos $force_w $force_l 1 -1]
set part(m14) [device sg13_hv_pmos $buffer_p_w $buffer_p_l 1 -1]
set part(m15) [device sg13_hv_nmos $buffer_n_w $buffer_n_l 1 1]
set part(m16) [device sg13_hv_pmos $driver_finger_p $driver_p_l $driver_fingers -1]
set part(m17) [device sg13_hv_nmos $driver_finger_n $driver_n_l $driver_fingers 1]
set part(m18) $part(m14)
set part(m19) $part(m15)
set part(m20) $part(m16)
set part(m21) $part(m17)
set part(m22) [device sg13_hv_nmos $skew_w $skew_l 1 1]
set part(m23) [device sg13_hv_pmos $skew_w $skew_l 1 -1]

# Via2 onto the bus of a net in a channel at xc. Each bus is drawn at the
# end from its westmost to its eastmost landing, so that x and xb carry
# no more wire than they need.
proc land {channel net xc} {
    global buses reach
    set bus [dict get $buses($channel) $net]
    vstrip via2 $xc 0.3 [expr {[lindex $bus 0] + 0.1}] [expr {[lindex $bus 1] - 0.1}]
    lappend reach($channel,$net) $xc
}

# Metal2 from y onto the bus of a net in a channel
proc drop {channel net xc y} {
    global buses
    set bus [dict get $buses($channel) $net]
    vstrip m2 $xc 0.3 [expr {min($y, [lindex $bus 0])}] [expr {max($y, [lindex $bus 1])}]
    land $channel $net $xc
}

# ----------------------------------------------------------------------------
# Output drivers and buffers
# ----------------------------------------------------------------------------
# Each inverter is a PMOS over its NMOS with their first columns in line:
# outb, yb, the skew pair, y and out from west to east, x branch first.
# The channel between the two rows carries the gates and the drains.

set stacks {m20 m21 m18 m19 m23 m22 m14 m15 m16 m17}
set row_w [expr {-$unit_gap}]
foreach {p n} $stacks {
    set row_w [expr {$row_w + [part_width $p] + $unit_gap}]
}

set n2_y 1.6
set tallest 0
foreach {p n} $stacks {
    set tallest [expr {max($tallest, [dict get $part($n) w])}]
}
# x and xb each run beside the buffer node that moves with them
set buses(g2) [bus_stack [expr {$n2_y + 0.18 + $tallest + 0.8 + 0.4}] {x y yb xb}]
set p2_y [expr {[stack_top $buses(g2)] + 0.4 + 0.18}]

set x [expr {-$row_w / 2.0}]
foreach {p n} $stacks {
    put $p $x $p2_y
    put $n [expr {$x + 0.62}] $n2_y
    set x [expr {$x + [part_width $p] + $unit_gap}]
}

# nets of each stack: gate of the PMOS, gate of the NMOS, drain
set stack_nets [dict create m20 {yb yb outb} m18 {x x yb} m23 [list $other $rest vdd] \
    m14 {xb xb y} m16 {y y out}]

foreach {p n} $stacks {
    lassign [dict get $stack_nets $p] gate_p gate_n drain
    set nf [dict get $part($p) nf]
    lassign [active $box($p) $part($p)] px1 py1 px2
    lassign [active $box($n) $part($n)] nx1 - nx2 ny2

    if {$p eq "m23"} {
        # skew capacitors: gates to their own nodes, plates to the rails
        set xg [column $box($p) $part($p) 0]
        gate_tap $box($p) $part($p) $xg [lindex [dict get $buses(g2) $gate_p] 0]
        land g2 $gate_p $xg
        set xg [column $box($n) $part($n) 1]
        gate_tap $box($n) $part($n) $xg [lindex [dict get $buses(g2) $gate_n] 1]
        land g2 $gate_n $xg
        continue
    }

    # A single finger has its drain on the column nearer the axis and its
    # source and gate via on the outer one. Two fingers share the source
    # column, where the gate via goes.
    set east [expr {$px1 > 0}]
    set drains [expr {$nf == 2 ? {0 2} : ($east ? {0} : {1})}]
    set xg [expr {$nf == 2 ? ([column $box($p) $part($p) 1] + [column $box($n) $part($n) 1]) / 2.0 \
        : [column $box($p) $part($p) $east]}]

    # shared gate on Metal1 across the channel
    rect m1 [expr {$px1 + 0.15}] [expr {$ny2 + 0.14}] [expr {max($px2, $nx2) - 0.15}] [expr {$py1 - 0.14}]
    set gate_bus [dict get $buses(g2) $gate_p]
    vstrip via1 $xg 0.3 [expr {[lindex $gate_bus 0] - 0.5}] [expr {[lindex $gate_bus 0] - 0.15}]
    drop g2 $gate_p $xg [expr {[lindex $gate_bus 0] - 0.55}]

    foreach k $drains {
        set xp [column $box($p) $part($p) $k]
        set xn [column $box($n) $part($n) $k]
        rect m2 [expr {min($xp, $xn) - 0.15}] [active_mid $box($n) $part($n)] \
            [expr {max($xp, $xn) + 0.15}] [active_mid $box($p) $part($p)]
    }
    if {[dict exists $buses(g2) $drain]} {
        land g2 $drain [column $box($p) $part($p) [lindex $drains 0]]
    }
}

set p2_top 0
foreach name {m20 m18 m23 m14 m16} {
    set p2_top [expr {max($p2_top, [lindex $box($name) 3])}]
}

# ----------------------------------------------------------------------------
# vdd channel
# ----------------------------------------------------------------------------
# An n-well tie runs under the vdd bus, and the PMOS sources of the row
# below land on both.

set well_tap_y [expr {$p2_top + 0.3}]
set vdd_bus    [list [expr {$well_tap_y + 1.0}] [expr {$well_tap_y + 2.0}]]

foreach {name columns} {m20 {1} m18 {0} m23 {0 1} m14 {1} m16 {1}} {
    foreach k $columns {
        set xc [column $box($name) $part($name) $k]
        column_to_bus $xc [active_mid $box($name) $part($name)] $vdd_bus
        vstrip via1 $xc 0.3 [expr {$well_tap_y + 0.15}] [expr {$well_tap_y + 0.45}]
    }
}

# ----------------------------------------------------------------------------
# Latch PMOS and limiters
# ----------------------------------------------------------------------------
# M5 M6 | M3 | M10 M9, mirrored about x = 0. pl and plb are Metal2
# bridges between neighbouring columns.

set p1_y [expr {[lindex $vdd_bus 1] + 0.4}]
set p1_w [expr {2 * [part_width m5] + 2 * [part_width m6] + [part_width m3] + 4 * $unit_gap}]
set x [expr {-$p1_w / 2.0}]
foreach name {m5 m6 m3 m10 m9} {
    put $name $x $p1_y
    set x [expr {$x + [part_width $name] + $unit_gap}]
}

set p1_gate_top 0
foreach name {m5 m6 m3 m10 m9} {
    set p1_gate_top [expr {max($p1_gate_top, [lindex [active $box($name) $part($name)] 3] + 0.8)}]
}
# x and xb each run beside a net that stands still while they switch
set buses(chx) [bus_stack [expr {$p1_gate_top + 0.3}] {x okb in inb vddd_ok xb}]

bridge $box(m5) $part(m5) 1 $box(m6) $part(m6) 0
bridge $box(m10) $part(m10) 1 $box(m9) $part(m9) 0

# sources down to vdd
foreach {name k} {m5 0 m3 0 m9 1} {
    column_to_bus [column $box($name) $part($name) $k] [active_mid $box($name) $part($name)] $vdd_bus
}

# drains and gates up into the channel: name, drain column, net, gate x,
# gate net
set x_limit [expr {[lindex $box(m5) 0] + 1.0}]
foreach {name k net xg gate} [list \
        m6  1  x   [column $box(m6) $part(m6) 0]   xb \
        m3  1  okb [column $box(m3) $part(m3) 0]   vddd_ok \
        m10 0  xb  [column $box(m10) $part(m10) 1] x \
        m5  {} {}  $x_limit                        in \
        m9  {} {}  [expr {-$x_limit}]              inb] {
    if {$k ne ""} {
        drop chx $net [column $box($name) $part($name) $k] [active_mid $box($name) $part($name)]
    }
    gate_tap $box($name) $part($name) $xg [lindex [dict get $buses(chx) $gate] 1]
    land chx $gate $xg
}

# ----------------------------------------------------------------------------
# Input and enable NMOS
# ----------------------------------------------------------------------------
# M8 M7 | M1 M2 west of the axis and M4 M13 | M11 M12 east of it, all
# clear of the latch's columns below. The thin-oxide pair keeps 0.8 um
# from the thick-oxide devices.

set n1_y [expr {[stack_top $buses(chx)] + 0.4 + 0.43}]
set clear_x [expr {[column $box(m10) $part(m10) 1] + 0.65}]
set x [expr {-$clear_x - [part_width m2]}]
put m2 $x $n1_y
set x [expr {$x - $unit_gap - [part_width m1]}]
put m1 $x $n1_y
set x [expr {$x - 0.8 - [part_width m7]}]
put m7 $x $n1_y
put m8 [expr {$x - $unit_gap - [part_width m8]}] $n1_y
set x [expr {-[lindex $box(m7) 2]}]
put m11 $x $n1_y
put m12 [expr {-[lindex $box(m8) 2]}] $n1_y
set x [expr {$x - $unit_gap - [part_width m13]}]
put m13 $x $n1_y
put m4 [expr {$x - $unit_gap - [part_width m4]}] $n1_y

bridge $box(m8) $part(m8) 1 $box(m7) $part(m7) 0
bridge $box(m11) $part(m11) 1 $box(m12) $part(m12) 0

set n1_top 0
foreach name {m1 m2 m4 m7 m8 m11 m12 m13} {
    set n1_top [expr {max($n1_top, [lindex $box($name) 3])}]
}
set top_bus [dict create vss [list [expr {$n1_top + 1.2}] [expr {$n1_top + 2.2}]] \
    vddd [list [expr {$n1_top + 3.2}] [expr {$n1_top + 4.2}]]]

# drains and gates down into the channel: name, drain column, net, gate
# column, gate net
foreach {name kd net kg gate} [list \
        m8  {} {}    1 vddd_ok \
        m7  1  x     0 in \
        m1  0  inb   1 in \
        m2  0  inb   1 in \
        m4  0  okb   1 vddd_ok \
        m13 0  $rest 1 okb \
        m11 0  xb    1 inb \
        m12 {} {}    0 vddd_ok] {
    if {$kd ne ""} {
        drop chx $net [column $box($name) $part($name) $kd] [active_mid $box($name) $part($name)]
    }
    set xg [column $box($name) $part($name) $kg]
    gate_tap $box($name) $part($name) $xg [lindex [dict get $buses(chx) $gate] 0]
    land chx $gate $xg
}

# sources up to vss, and M1's to vddd
foreach {name k net} {m8 0 vss m2 1 vss m4 1 vss m13 1 vss m12 1 vss m1 1 vddd} {
    column_to_bus [column $box($name) $part($name) $k] [active_mid $box($name) $part($name)] \
        [dict get $top_bus $net]
}

# vddd n-well and its tie over M1
lassign $box(m1) m1_x1 m1_y1 m1_x2 m1_y2
set tie_y [expr {$m1_y2 + 0.3}]
lv_ntap [expr {$m1_x1 + 0.31}] $tie_y [expr {$m1_x2 - 0.31}] [expr {$tie_y + 0.5}]
rect nwell $m1_x1 $m1_y1 $m1_x2 [expr {$tie_y + 0.5 + 0.31}]
vstrip via1 [column $box(m1) $part(m1) 1] 0.3 [expr {$tie_y + 0.1}] [expr {$tie_y + 0.4}]

# ----------------------------------------------------------------------------
# vdd n-well and its tie
# ----------------------------------------------------------------------------

set well_x [span [list $box(m5) $box(m9) $box(m20) $box(m16)]]
rect nwell [lindex $well_x 0] $p2_y [lindex $well_x 1] [lindex $box(m6) 3]
ntap [expr {[lindex $well_x 0] + 0.7}] $well_tap_y [expr {[lindex $well_x 1] - 0.7}] [expr {$well_tap_y + 0.6}]

# ----------------------------------------------------------------------------
# Side straps and buses
# ----------------------------------------------------------------------------
# x runs up the west side from the driver channel to the latch channel, xb
# up the east side, and in down the west side from its pad. The supply and
# vddd_ok buses cross the cell under their port strips.

set half    [expr {max($p1_w, $row_w) / 2.0}]
set strap_x [expr {$half + 0.45}]
set ring_x  [expr {$half + 0.7}]
set edge_x  [expr {$ring_x + $ring_w}]

foreach {side net} {-1 x 1 xb} {
    set xc [expr {$side * $strap_x}]
    vstrip m2 $xc $strap_w [lindex [dict get $buses(g2) $net] 0] [lindex [dict get $buses(chx) $net] 1]
    land g2 $net $xc
    land chx $net $xc
}
land chx in [expr {-$strap_x}]
set reach(chx,vddd_ok) [list [expr {-$edge_x + 0.4}] [expr {$edge_x - 0.4}]]

foreach name [array names reach] {
    lassign [split $name ,] channel net
    set bus [dict get $buses($channel) $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$reach($name)] - 0.3}] [lindex $bus 0] \
        [expr {[tcl::mathfunc::max {*}$reach($name)] + 0.3}] [lindex $bus 1]
}
dict for {net bus} [dict merge $top_bus [dict create vdd $vdd_bus]] {
    rect m3 [expr {-$edge_x + 0.1}] [lindex $bus 0] [expr {$edge_x - 0.1}] [lindex $bus 1]
}

# ----------------------------------------------------------------------------
# Guard ring and substrate ties
# ----------------------------------------------------------------------------
# The ring is vss. The output NMOS sources run down to it on Metal1, and
# the vss bus meets it on the east side.

# The in pad tops the cell, 0.5 um over the vddd strip, and the ring's
# thick-oxide edge comes 0.27 um outside its tie, flush with the pad.
set vddd_bus [dict get $top_bus vddd]
set top_y    [expr {[lindex $vddd_bus 1] + 0.25 + 2.0}]
set ring_y2  [expr {$top_y - 0.27 - $ring_w}]
guard_ring [expr {-$ring_x}] 0 $ring_x $ring_y2 $ring_w

foreach {name columns} {m21 {1} m19 {0} m22 {0 1} m15 {1} m17 {1}} {
    foreach k $columns {
        column_to_ring $box($name) $part($name) $k [expr {-$ring_w / 2.0}]
    }
}

lassign [dict get $top_bus vss] vss_y1 vss_y2
rect m2 [expr {$ring_x + 0.05}] $vss_y1 [expr {$edge_x - 0.05}] $vss_y2
rect via1 [expr {$ring_x + 0.15}] [expr {$vss_y1 + 0.15}] [expr {$edge_x - 0.15}] [expr {$vss_y2 - 0.15}]
rect via2 [expr {$ring_x + 0.15}] [expr {$vss_y1 + 0.15}] [expr {$edge_x - 0.15}] [expr {$vss_y2 - 0.15}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# vdd, vddd, vss and vddd_ok are Metal4 strips across the cell at the same
# heights in both variants, in sits above vddd at the north edge, and out
# and outb sit under their drivers at the south edge.

strip_port vdd  $vdd_bus                    [expr {-$edge_x}] $edge_x 1
strip_port vddd $vddd_bus                   [expr {-$edge_x}] $edge_x 2
strip_port vss  [dict get $top_bus vss]     [expr {-$edge_x}] $edge_x 3

set in_x1 [expr {-$edge_x}]
port_pad in $in_x1 [expr {$top_y - 1.5}] [expr {$in_x1 + 1.6}] $top_y 4
vstrip m2 [expr {-$strap_x}] $strap_w [lindex [dict get $buses(chx) in] 0] [expr {$top_y - 1.0}]

foreach {name driver index} {out m17 5 outb m21 6} {
    lassign [active $box($driver) $part($driver)] x1 - x2
    port_pad $name $x1 [expr {-$ring_w}] $x2 0.8 $index
    foreach k {0 2} {
        vstrip m2 [column $box($driver) $part($driver) $k] 0.3 0.5 [active_mid $box($driver) $part($driver)]
    }
}

strip_port vddd_ok [dict get $buses(chx) vddd_ok] [expr {-$edge_x}] $edge_x 7

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write $cell
quit -noprompt
