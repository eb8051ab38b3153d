# ----------------------------------------------------------------------------
# hb_supplyok.tcl : Magic layout of the vddd presence detector
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set load_w         0.5
set load_l         40
set sense_w        1
set sense_l        2
set hold_w         4
set hold_l         4
set out_p_w        2
set out_p_l        0.4
set out_n_w        1
set out_n_l        0.45

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set bus_w          0.6
set bus_gap        0.4

drc off
load hb_supplyok -silent

set part(m1) [device sg13_hv_pmos $load_w $load_l 1 1]
set part(m2) [device sg13_hv_nmos $sense_w $sense_l 1 1]
set part(m3) [device sg13_hv_pmos $out_p_w $out_p_l 1 -1]
set part(m4) [device sg13_hv_nmos $out_n_w $out_n_l 1 1]
set part(m5) [device sg13_hv_pmos $hold_w $hold_l 1 -1]

# ----------------------------------------------------------------------------
# NMOS
# ----------------------------------------------------------------------------
# M2 and M4 west of the PMOS row below the load, so that the columns of
# the two rows never meet in the channel. Gates go up into it, sources
# down to the guard ring.

set load_x1 [expr {-[part_width m1] / 2.0}]
set p_x [expr {-$load_x1 - 1.0 - [part_width m5] - $unit_gap - [part_width m3]}]

set n_y 1.2
put m4 [expr {$p_x - 0.4 - [part_width m4]}] $n_y
put m2 [expr {[lindex $box(m4) 0] - $unit_gap - [part_width m2]}] $n_y

set n_top 0
foreach name {m2 m4} {
    set n_top [expr {max($n_top, [lindex [active $box($name) $part($name)] 3] + 0.8)}]
}
set channel [bus_stack [expr {$n_top + 0.3}] {vddd_ok d vddd}]

# ----------------------------------------------------------------------------
# PMOS under the load
# ----------------------------------------------------------------------------
# M3 and M5 at the east end, their sources up to the vdd bus and their
# gates down into the channel. They stop 1 um short of the load's end to
# let its drain pass.

set p_y [expr {[stack_top $channel] + 0.4 + 0.18}]
put m3 $p_x $p_y
put m5 [expr {$p_x + [part_width m3] + $unit_gap}] $p_y

set p_top [expr {max([lindex $box(m3) 3], [lindex $box(m5) 3])}]
set well_tap_y [expr {$p_top + 0.3}]
set vdd_bus [list [expr {$well_tap_y + 1.0}] [expr {$well_tap_y + 2.0}]]

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------
# M1 across the top, its gate strip on Metal1 straight up to the ring
# (vss). Its drain is the east column, which runs down past the end of
# the PMOS row to d.

put m1 $load_x1 [expr {[lindex $vdd_bus 1] + 0.4}]
lassign [active $box(m1) $part(m1)] m1_x1 m1_y1 m1_x2 m1_y2
set ring_x  [expr {-$load_x1 + 0.7}]
set edge_x  [expr {$ring_x + $ring_w}]
set ring_y2 [expr {[lindex $box(m1) 3] + 0.7}]
rect m1 [expr {$m1_x1 + 0.15}] [expr {$m1_y2 + 0.14}] [expr {$m1_x2 - 0.15}] $ring_y2

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

proc to_bus {name k bus} {
    global box part
    column_to_bus [column $box($name) $part($name) $k] [active_mid $box($name) $part($name)] $bus
}

proc gate_to_bus {name xg bus} {
    global box part
    set side [dict get $part($name) side]
    gate_tap $box($name) $part($name) $xg [lindex $bus [expr {$side < 0 ? 0 : 1}]]
    vstrip via2 $xg 0.3 [expr {[lindex $bus 0] + 0.1}] [expr {[lindex $bus 1] - 0.1}]
}

to_bus m1 0 $vdd_bus
to_bus m1 1 [dict get $channel d]

to_bus m2 1 [dict get $channel d]
gate_to_bus m2 [column $box(m2) $part(m2) 0] [dict get $channel vddd]
to_bus m4 0 [dict get $channel vddd_ok]
gate_to_bus m4 [column $box(m4) $part(m4) 1] [dict get $channel d]
foreach {name k} {m2 0 m4 1} {
    column_to_ring $box($name) $part($name) $k [expr {-$ring_w / 2.0}]
}

to_bus m3 1 [dict get $channel vddd_ok]
gate_to_bus m3 [column $box(m3) $part(m3) 0] [dict get $channel d]
gate_to_bus m5 [column $box(m5) $part(m5) 0] [dict get $channel d]
foreach {name k} {m3 0 m5 0 m5 1} {
    set xc [column $box($name) $part($name) $k]
    to_bus $name $k $vdd_bus
    vstrip via1 $xc 0.3 [expr {$well_tap_y + 0.15}] [expr {$well_tap_y + 0.45}]
}

# buses, each between its ends
set d_x1 [expr {[column $box(m2) $part(m2) 1] - 0.3}]
set d_x2 [expr {[column $box(m1) $part(m1) 1] + 0.3}]
set bus [dict get $channel d]
rect m3 $d_x1 [lindex $bus 0] $d_x2 [lindex $bus 1]
set bus [dict get $channel vddd]
rect m3 [expr {-$edge_x + 0.1}] [lindex $bus 0] [expr {[column $box(m2) $part(m2) 0] + 0.3}] [lindex $bus 1]
set bus [dict get $channel vddd_ok]
rect m3 [expr {[column $box(m4) $part(m4) 0] - 0.3}] [lindex $bus 0] [expr {$edge_x - 0.1}] [lindex $bus 1]
rect m3 [expr {-$edge_x + 0.1}] [lindex $vdd_bus 0] [expr {$edge_x - 0.1}] [lindex $vdd_bus 1]

# ----------------------------------------------------------------------------
# N-well and its tie
# ----------------------------------------------------------------------------

rect nwell [lindex $box(m1) 0] $p_y [lindex $box(m1) 2] [lindex $box(m1) 3]
ntap [expr {[lindex $box(m1) 0] + 0.7}] $well_tap_y [expr {[lindex $box(m1) 2] - 0.7}] [expr {$well_tap_y + 0.6}]

# ----------------------------------------------------------------------------
# Guard ring and ports
# ----------------------------------------------------------------------------
# vss is a Metal4 strip along the south side of the ring, vdd a strip over
# its bus, vddd a pad on the west edge and vddd_ok one on the east edge.

guard_ring [expr {-$ring_x}] 0 $ring_x $ring_y2 $ring_w

strip_port vdd $vdd_bus [expr {-$edge_x}] $edge_x 1

set bus [dict get $channel vddd]
set yc [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
port_pad vddd [expr {-$edge_x}] [expr {$yc - 0.75}] [expr {-$edge_x + 1.6}] [expr {$yc + 0.75}] 2 m3

pad_stack [expr {-$edge_x}] [expr {-$ring_w}] $edge_x 0 m1
rect m4 [expr {-$edge_x}] [expr {-$ring_w}] $edge_x 0.7
label_port vss m4 [expr {-$edge_x}] [expr {-$ring_w}] $edge_x 0.7 3

set bus [dict get $channel vddd_ok]
set yc [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
port_pad vddd_ok [expr {$edge_x - 1.6}] [expr {$yc - 0.75}] $edge_x [expr {$yc + 0.75}] 4 m3

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_supplyok
quit -noprompt
