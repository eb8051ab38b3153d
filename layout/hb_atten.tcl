# ----------------------------------------------------------------------------
# hb_atten.tcl : Magic layout of the test-input attenuator
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set unit_w         1
set unit_l         38.7
set string_units   19
set footer_w       40
set footer_l       0.45
set footer_fingers 4
set series_w       2
set series_l       0.45

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set strap_w        1.6
set strap_gap      1.5
set pad_w          1.6
set supply_pad_w   3.0
set device_gap     2.0

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

require {$string_units % 2 == 1} "string_units must be odd, each string ends on the side opposite its start"

set footer_finger [snap [expr {double($footer_w) / $footer_fingers}]]

drc off
load hb_atten -silent

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# The two dividers are interleaved leg by leg, p and n strips taking turns
# along one row between two dummies: Rt's first string (a) with the n top
# string (c), Rt's second string (b) with the n bottom string (d), then R1,
# R41, R2 and R42. Each string is a serpentine whose inner nodes join two
# strips of the same string on a link track.

set unit  [rppd $unit_w $unit_l 1]
set blank [rppd $unit_w $unit_l 0]

# string {start side, start net, end net, link track}
set strings {
    a {-1 tin  tp   pt}
    b {-1 tin  tp   pt}
    c { 1 vdd  attn nt}
    d {-1 attn fn   nt}
}

# strip {bottom net, top net}, the inner nodes named after the strip
# below them in the string, each with its link track
set ends   [dict create]
set inner  [dict create]
set order  {}
foreach {first second} {a c b d} {
    for {set i 1} {$i <= $string_units} {incr i} {
        foreach name [list $first $second] {
            lassign [dict get $strings $name] start_side start end track
            set before [expr {$i == 1 ? $start : "$name[expr {$i - 1}]"}]
            set after  [expr {$i == $string_units ? $end : "$name$i"}]
            set side   [expr {$i % 2 ? $start_side : -$start_side}]
            dict set ends $name$i [expr {$side < 0 ? [list $before $after] : [list $after $before]}]
            if {$i < $string_units} {
                dict set inner $name$i $track
            }
            lappend order $name$i
        }
    }
}
dict set ends r1  {attp vdd}
dict set ends r41 {attn vdd}
dict set ends r2  {attp fp}
dict set ends r42 {attn fn}
lappend order r1 r41 r2 r42

set parts [list rdummy_l $blank]
foreach name $order {
    lappend parts $name $unit
}
lappend parts rdummy_r $blank

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# The channel under the row carries the strings' lower links, tin, attp
# and attn, and the one over it the upper links and the nets of the
# transistors and vdd. attn and attp end short of the west part, where
# the vss pad takes their place.

set ring_y1 0.0
set low [bus_stack [expr {$ring_y1 + $ring_clear}] {attn attp tin nt pt}]
set row_y [expr {[stack_top $low] + 1.35}]
set row   [place_row $row_y $res_gap $parts]
set row_x [span [dict values $row]]
set row_top [row_top $row]
set high [bus_stack [expr {$row_top + 1.35}] {pt nt tp fp fn attp vdd}]

# ends of each strip down or up onto its channel, with the links recorded
# by node and the other nets' reach recorded by channel and net
set links [dict create]
set reach [dict create]
foreach name $order {
    set bbox [dict get $row $name]
    foreach side {-1 1} net [dict get $ends $name] channel [list $low $high] {
        if {[dict exists $inner $net]} {
            set track [dict get $inner $net]
            res_drop $bbox $side [dict get $channel $track]
            dict lappend links $side,$track,$net $bbox
        } else {
            res_drop $bbox $side [dict get $channel $net]
            dict lappend reach $side,$net [res_mid $bbox]
        }
    }
}

dict for {key boxes} $links {
    lassign [split $key ,] side track
    set channel [expr {$side < 0 ? $low : $high}]
    set bus [dict get $channel $track]
    set x [span $boxes]
    rect m3 [expr {[lindex $x 0] + 0.1}] [lindex $bus 0] [expr {[lindex $x 1] - 0.1}] [lindex $bus 1]
}

# ----------------------------------------------------------------------------
# Footers and series switch
# ----------------------------------------------------------------------------
# M1, M2 and M3 stand east of the row, level with its top, under a Metal1
# gate bus. The footers' sources run down onto a substrate tap, and every
# drain rises on Metal2 to the upper channel.

set footer [mos $footer_finger $footer_l $footer_fingers {topc 1 botc 0 viasrc 0 viadrn 100}]
set series [mos $series_w $series_l 1 {topc 1 botc 0 viasrc 100 viadrn 100}]
set device_parts [list m1 $footer m2 $series m3 $footer]

set gate_bus [list [expr {$row_top + 0.35}] [expr {$row_top + 0.35 + $gate_bus_w}]]
set diff_y   [expr {[lindex $gate_bus 0] - 0.55 - $footer_finger}]
set device_y [expr {$diff_y - 0.18}]
set tap_y    [expr {$device_y - 0.5}]
set devices  [place_from [expr {[lindex $row_x 1] + $device_gap}] $device_y $unit_gap $device_parts]

set devices_x [mirror_row $devices [list m1 $footer m3 $footer] $diff_y $tap_y $gate_bus \
    [list m1 [list [dict get $high fp] via2] m3 [list [dict get $high fn] via2]]]

set m2_box [dict get $devices m2]
set m2_top [expr {$diff_y + $series_w}]
rect m1 [expr {[lindex $m2_box 0] + 0.15}] [expr {$m2_top + 0.14}] [expr {[lindex $m2_box 2] - 0.15}] [lindex $gate_bus 0]
column_to_bus [column_x $m2_box 1 0] [expr {$diff_y + 0.03}] [dict get $high attp]
column_to_bus [column_x $m2_box 1 1] [expr {$diff_y + 0.03}] [dict get $high tp]

foreach net {fp fn attp tp} name {m1 m3 m2 m2} {
    set bbox [dict get $devices $name]
    dict lappend reach 1,$net [lindex $bbox 0] [lindex $bbox 2]
}

# ----------------------------------------------------------------------------
# East risers
# ----------------------------------------------------------------------------
# en rises on Metal4 from the gate bus to its pad on the north edge. attp
# rises on the outer column from the lower channel to the upper one, and
# attn ends under it on its pad.

set en_x   [expr {[lindex $devices_x 1] + $strap_gap + $strap_w / 2.0}]
set attp_x [expr {$en_x + $strap_gap + $strap_w}]
set east_x [expr {$attp_x + $strap_w / 2.0}]
dict lappend reach -1,attp $east_x
dict lappend reach 1,attp $east_x
dict lappend reach -1,attn $east_x

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

set west_x [expr {[lindex $row_x 0] - 1.0}]
dict lappend reach -1,tin $west_x

dict for {key xs} $reach {
    lassign [split $key ,] side net
    set bus [dict get [expr {$side < 0 ? $low : $high}] $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [lindex $bus 0] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [lindex $bus 1]
}

# ----------------------------------------------------------------------------
# Guard ring and substrate ties
# ----------------------------------------------------------------------------
# The ring is vss. The footers' tap runs east to it, and the dummies are
# shorted on Metal1 and run out to it.

set ring_x1 [expr {[lindex $row_x 0] - $ring_clear}]
# The ring runs under the east pads, which keeps them at the cell's edge.
set ring_x2 [expr {$east_x + 0.4}]
set ring_y2 [expr {[lindex [dict get $high vdd] 0] + $supply_pad_w + 0.2}]
guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_w
res_dummy_tie [dict get $row rdummy_l] $ring_x1
res_dummy_tie [dict get $row rdummy_r] $ring_x2
tap [lindex $devices_x 0] [expr {$tap_y - 0.6}] $ring_x2 $tap_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set top_y [expr {$ring_y2 - 0.2}]

# en: Metal4 from the gate bus to the north edge
set stack_y [expr {[lindex $gate_bus 0] - 0.25}]
rect m1 [expr {[lindex $devices_x 1] - 0.5}] [lindex $gate_bus 0] [expr {$en_x + 0.5}] [lindex $gate_bus 1]
pad_stack [expr {$en_x - 0.5}] $stack_y [expr {$en_x + 0.5}] [expr {$stack_y + 1.0}] m1
vstrip m4 $en_x 0.8 $stack_y $top_y
rect m4 [expr {$en_x - $pad_w / 2.0}] [expr {$top_y - $pad_w}] [expr {$en_x + $pad_w / 2.0}] $top_y

# attp: the outer column, with vias onto both attp buses
set attp_low  [dict get $low attp]
set attp_high [dict get $high attp]
riser $attp_x [list $attp_low $attp_high]

# vdd and vss pads over the west part of the row, clear of the other nets' Metal4
set supply_x [res_mid [dict get $row a3]]
set vdd_bus  [dict get $high vdd]
port_pad vdd [expr {$supply_x - $supply_pad_w / 2.0}] [lindex $vdd_bus 0] \
    [expr {$supply_x + $supply_pad_w / 2.0}] $top_y 1 m3
rect m1 [expr {$supply_x - $supply_pad_w / 2.0}] $ring_y1 [expr {$supply_x + $supply_pad_w / 2.0}] \
    [expr {$ring_y1 + 0.2 + $supply_pad_w}]
port_pad vss [expr {$supply_x - $supply_pad_w / 2.0}] [expr {$ring_y1 + 0.2}] \
    [expr {$supply_x + $supply_pad_w / 2.0}] [expr {$ring_y1 + 0.2 + $supply_pad_w}] 2 m1

# tin at the west end of its bus, attn at the east end of its bus, 0.6 um
# under the attp column
set tin_bus  [dict get $low tin]
set attn_bus [dict get $low attn]
set tin_x1   [expr {$ring_x1 + 0.2}]
port_pad tin $tin_x1 [expr {[lindex $tin_bus 1] - $pad_w}] [expr {$tin_x1 + $pad_w}] [lindex $tin_bus 1] 3 m3
label_port attp m4 [expr {$attp_x - $strap_w / 2.0}] [expr {[lindex $attp_high 1] - $pad_w}] \
    [expr {$attp_x + $strap_w / 2.0}] [lindex $attp_high 1] 4
port_pad attn [expr {$attp_x - $strap_w / 2.0}] [expr {[lindex $attn_bus 1] - 0.1 - $pad_w}] \
    [expr {$attp_x + $strap_w / 2.0}] [expr {[lindex $attn_bus 1] - 0.1}] 5 m3
label_port en m4 [expr {$en_x - $pad_w / 2.0}] [expr {$top_y - $pad_w}] [expr {$en_x + $pad_w / 2.0}] $top_y 6

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_atten
quit -noprompt
