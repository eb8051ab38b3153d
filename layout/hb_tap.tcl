# ----------------------------------------------------------------------------
# hb_tap.tcl : Magic layout of the test-bus tap
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set nmos_w         2
set nmos_l         0.45
set nmos_fingers   1
set pmos_w         3
set pmos_l         0.4
set pmos_fingers   1

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set bus_a_w        0.5
set bus_b_w        0.5

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

set nmos_finger [snap [expr {double($nmos_w) / $nmos_fingers}]]
set pmos_finger [snap [expr {double($pmos_w) / $pmos_fingers}]]

drc off
load hb_tap -silent

# ----------------------------------------------------------------------------
# Both sides
# ----------------------------------------------------------------------------
# M1 and M2 (p side) north of the axis and M3 and M4 (n side) mirrored
# south of it. Side a is a stage output, so its buses are single short
# Metal3 lines and the device columns stay on Metal1, for the least
# capacitance that an off tap adds there.

set gate [gate_halves [list $nmos_finger $nmos_l $nmos_fingers] [list $pmos_finger $pmos_l $pmos_fingers] \
    $bus_b_w $bus_a_w 0 0]
set pads [dict get $gate pads]
lassign [dict get $gate ring] ring_x1 ring_y1 ring_x2 ring_y2

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_w

# The vss pad on the south side has a twin on the north side, so that both
# halves see the same metal.
set vss_x [expr {([lindex [dict get $gate free] 0] + [lindex [dict get $gate free] 1]) / 2.0}]
set vss_y [expr {$ring_y2 + $ring_w / 2.0}]
foreach side {1 -1} {
    set pad [side_box $side [list [expr {$vss_x - 1.5}] [expr {$vss_y - 1.5}] [expr {$vss_x + 1.5}] [expr {$vss_y + 1.5}]]]
    pad_stack {*}$pad m1
}
dict set pads vss $pad

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach port {vdd vss ap an bp bn en enb} index {1 2 3 4 5 6 7 8} {
    label_port $port m4 {*}[dict get $pads $port] $index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_tap
quit -noprompt
