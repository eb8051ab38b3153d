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

# ----------------------------------------------------------------------------
# Guard ring and ports
# ----------------------------------------------------------------------------

gate_ring_ports $gate

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_tap
quit -noprompt
