# ----------------------------------------------------------------------------
# hb_inswitch.tcl : Magic layout of the input switch
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set nmos_w         160
set nmos_l         0.45
set nmos_fingers   16
set pmos_w         40
set pmos_l         0.4
set pmos_fingers   4

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set bus_a_w        4.0
set bus_b_w        5.0

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

set nmos_finger [snap [expr {double($nmos_w) / $nmos_fingers}]]
set pmos_finger [snap [expr {double($pmos_w) / $pmos_fingers}]]

drc off
load hb_inswitch -silent

# ----------------------------------------------------------------------------
# Both sides
# ----------------------------------------------------------------------------
# M1 and M2 (p side) north of the axis and M3 and M4 (n side) mirrored
# south of it. Every column carries Metal2, and both buses of each side
# are Metal2 and Metal3 together, to keep the signal path short and wide.

set gate [gate_halves [list $nmos_finger $nmos_l $nmos_fingers] [list $pmos_finger $pmos_l $pmos_fingers] \
    $bus_b_w $bus_a_w 1 100]

# ----------------------------------------------------------------------------
# Guard ring and ports
# ----------------------------------------------------------------------------

gate_ring_ports $gate

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_inswitch
quit -noprompt
