# ----------------------------------------------------------------------------
# hb_pulldown.tcl : Magic layout of the trst_n pull-down
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set r1_w           0.5
set r1_l           295

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set strips         10
set pad_w          2.0
set vss_w          3.0
set pad_clear      3.8

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

require {$strips % 2 == 0} "strips must be even, so both ends of R1 sit at the bottom"

set strip_l [snap [expr {double($r1_l) / $strips}]]

drc off
load hb_pulldown -silent

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------
# R1 as a serpentine of equal strips. The first strip's bottom end is the
# pad, the last one's is vss.

set names {}
set parts {}
for {set i 1} {$i <= $strips} {incr i} {
    lappend names s$i
    lappend parts s$i [rppd $r1_w $strip_l 1]
}
set row [place_row 0.0 $res_gap $parts]
strip_chain $row $names

set first [dict get $row s1]
set last  [dict get $row s$strips]
set row_x [span [dict values $row]]

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

set ring_x1 [expr {[lindex $row_x 0] - $ring_clear}]
set ring_x2 [expr {[lindex $row_x 1] + $ring_clear}]
set ring_y1 [expr {-$pad_clear}]
set ring_y2 [expr {[row_top $row] + $ring_clear}]
guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_w

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Both pads sit on the south edge. vss is a Metal1 tongue of the ring under
# the last strip, clear of the ring's own contacts.

set pad_y1 [expr {$ring_y1 + 0.2}]
set pad_x1 [expr {[lindex $first 0] - 0.75}]
head_to $first -1 [expr {$pad_y1 + $pad_w}]
port_pad pad $pad_x1 $pad_y1 [expr {$pad_x1 + $pad_w}] [expr {$pad_y1 + $pad_w}] 1

set vss_x2 [lindex $last 2]
head_to $last -1 [expr {$pad_y1 + $vss_w}]
rect m1 [expr {$vss_x2 - $vss_w}] $ring_y1 $vss_x2 [expr {$pad_y1 + $vss_w}]
port_pad vss [expr {$vss_x2 - $vss_w}] $pad_y1 $vss_x2 [expr {$pad_y1 + $vss_w}] 2 m1

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_pulldown
quit -noprompt
