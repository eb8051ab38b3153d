# ----------------------------------------------------------------------------
# hb_cmfb.tcl : Magic layout of the output common-mode amplifier
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set sense_w         1
set sense_l         154.5
set bypass_w        5.8
set bypass_l        5.8
set unit_w          2
set unit_l          2
set ref_units       8
set replica_w       20
set replica_l       0.45
set replica_fingers 2
set shift_w         1
set shift_l         76.4
set sink_units      4
set bias_units      4
set diode_w         32
set diode_l         1
set diode_fingers   4
set tail_w          32
set tail_l          1
set tail_fingers    4
set degen_w         1
set degen_l         38.4
set pair_w          40
set pair_l          0.5
set pair_fingers    4
set mirror_w        8
set mirror_l        2
set comp_w          28
set comp_l          28

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set sense_strips    4
set shift_strips    2
set cap_gap         2.0
set strap_w         0.8
set strap_gap       0.8

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

require {$tail_fingers % 2 == 0} "tail_fingers must be even, each tail is split in two halves"
require {$pair_fingers % 2 == 0} "pair_fingers must be even, each pair device is split in two halves"
require {$sense_strips == 4} "the sense resistors are wired as four strips each"
require {$shift_strips == 2} "the shift resistor is wired as two strips"

set sense_strip_l [snap [expr {double($sense_l) / $sense_strips}]]
set shift_strip_l [snap [expr {double($shift_l) / $shift_strips}]]
set tail_half     [expr {$tail_fingers / 2}]
set pair_half     [expr {$pair_fingers / 2}]

set device_opts  {topc 0 botc 1 viasrc 100 viadrn 100}
set dummy_opts {topc 0 botc 1 viasrc 0 viadrn 0}

drc off
load hb_cmfb -silent

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------
# M9 and M10 in halves, A B B A between two dummies, then the bias
# devices M1, M3 and M4, all of one 2 um unit at one L so that their
# ratios hold over temperature, and the switch replica M2.

set mirror_unit  [mos [expr {$mirror_w / 2.0}] $mirror_l 1 $device_opts]
set mirror_dummy [mos [expr {$mirror_w / 2.0}] $mirror_l 1 $dummy_opts]
set nmos_parts [list nd_l $mirror_dummy m9_a $mirror_unit m10_a $mirror_unit \
    m10_b $mirror_unit m9_b $mirror_unit nd_r $mirror_dummy \
    m1 [mos $unit_w $unit_l $ref_units $device_opts] m3 [mos $unit_w $unit_l $sink_units $device_opts] \
    m4 [mos $unit_w $unit_l $bias_units $device_opts] \
    m2 [mos [expr {double($replica_w) / $replica_fingers}] $replica_l $replica_fingers $device_opts]]
set nmos_nets {
    nd_l  {vss "" ""}       nd_r  {vss "" ""}
    m9_a  {d1 d1 vss}       m9_b  {d1 d1 vss}
    m10_a {vctl d1 vss}     m10_b {vctl d1 vss}
    m1    {ibcm ibcm vss}   m3    {vref ibcm vss}
    m4    {pb ibcm vss}     m2    {vdd vdd rtop}
}

set ch0 [bus_stack $ring_clear {ibcm d1 vdd}]
set nmos_y [expr {[stack_top $ch0] + 1.0}]
set nmos_row [place_row $nmos_y $unit_gap $nmos_parts]
set ch1 [bus_stack [expr {[row_top $nmos_row] + 1.0}] {vss ibcm vref pb d1 vctl vdd rtop pb_gate}]

# ----------------------------------------------------------------------------
# PMOS tails
# ----------------------------------------------------------------------------
# M6 and M11 in halves, A B B A, with the diode M5 in the middle.

set tail_unit  [pmos [expr {double($tail_w) / $tail_fingers}] $tail_l $tail_half $device_opts]
set tail_dummy [pmos [expr {double($tail_w) / $tail_fingers}] $tail_l 1 $dummy_opts]
set tail_parts [list td_l $tail_dummy m6_a $tail_unit m11_a $tail_unit \
    m5 [pmos [expr {double($diode_w) / $diode_fingers}] $diode_l $diode_fingers $device_opts] \
    m11_b $tail_unit m6_b $tail_unit td_r $tail_dummy]
set tail_nets {
    td_l  {vdd "" ""}       td_r  {vdd "" ""}
    m6_a  {s1 pb_gate vdd}  m6_b  {s1 pb_gate vdd}
    m11_a {s2 pb_gate vdd}  m11_b {s2 pb_gate vdd}
    m5    {pb pb_gate vdd}
}

set tail_y [expr {[stack_top $ch1] + 1.2}]
set tail_row [place_row $tail_y $unit_gap $tail_parts]
set ch2 [bus_stack [expr {[row_top $tail_row] + 1.0}] {vdd s1 s2 pb sense vref}]

# ----------------------------------------------------------------------------
# Error pair
# ----------------------------------------------------------------------------
# M7 and M8 in halves, A B B A between two dummies.

set pair_unit  [pmos [expr {double($pair_w) / $pair_fingers}] $pair_l $pair_half $device_opts]
set pair_dummy [pmos [expr {double($pair_w) / $pair_fingers}] $pair_l 1 $dummy_opts]
set pair_parts [list pd_l $pair_dummy m7_a $pair_unit m8_a $pair_unit \
    m8_b $pair_unit m7_b $pair_unit pd_r $pair_dummy]
set pair_nets {
    pd_l {vdd "" ""}        pd_r {vdd "" ""}
    m7_a {d1 sense s1}      m7_b {d1 sense s1}
    m8_a {vctl vref s2}     m8_b {vctl vref s2}
}

set pair_y [expr {[stack_top $ch2] + 1.2}]
set pair_row [place_row $pair_y $unit_gap $pair_parts]
set ch3 [bus_stack [expr {[row_top $pair_row] + 1.0}] \
    {d1 vctl s1 s2 vdd outp outn sense rtop vref a2 b2}]

wire_row $nmos_row $nmos_parts $nmos_nets $ch0 $ch1
wire_row $tail_row $tail_parts $tail_nets $ch1 $ch2
wire_row $pair_row $pair_parts $pair_nets $ch2 $ch3

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# R1 (a) and R2 (b) are four strips in series each, placed A B B A A B B A,
# then the two strips of R3, then R4 and R5 side by side. Dummies are
# shorted on Metal1 and held at vss.

set sense_strip [rppd $sense_w $sense_strip_l 1]
set shift_strip [rppd $shift_w $shift_strip_l 1]
set degen_strip [rppd $degen_w $degen_l 1]
set res_parts [list rd_1 $sense_strip a_1 $sense_strip b_2 $sense_strip b_3 $sense_strip \
    a_4 $sense_strip a_5 $sense_strip b_6 $sense_strip b_7 $sense_strip a_8 $sense_strip \
    rd_2 $sense_strip r3_a $shift_strip r3_b $shift_strip rd_3 $degen_strip \
    r4 $degen_strip r5 $degen_strip rd_4 $degen_strip]
set res_row [place_row [expr {[stack_top $ch3] + 1.5}] $res_gap $res_parts]

set ch4 [bus_stack [expr {[row_top $res_row] + 1.35}] {t1 t2 outp outn sense vctl vss}]

# strip {bottom top}, internal nodes on the tracks t1, t2, a2 and b2
set res_nets {
    a_1  {outp t1}   b_2  {outn t2}   b_3  {b2 t2}     a_4  {a2 t1}
    a_5  {a2 t1}     b_6  {b2 t2}     b_7  {sense t2}  a_8  {sense t1}
    r3_a {rtop t1}   r3_b {vref t1}   r4   {s1 t1}     r5   {s2 t1}
}
set res_buses [dict merge $ch3 $ch4]
strip_drops $res_row $res_nets $ch3 $ch4
strip_dummies $res_row {rd_1 rd_2 rd_3 rd_4} [dict get $ch4 vss]

# internal nodes of the resistors, each over its own strips only
foreach {bus strips} {t1 {a_1 a_4} t1 {a_5 a_8} t1 {r3_a r3_b} t1 {r4 r5}
                      t2 {b_2 b_3} t2 {b_6 b_7} a2 {a_4 a_5} b2 {b_3 b_6}} {
    set x [span [list [dict get $res_row [lindex $strips 0]] [dict get $res_row [lindex $strips 1]]]]
    set y [dict get $res_buses $bus]
    rect m3 [expr {[lindex $x 0] + 0.1}] [lindex $y 0] [expr {[lindex $x 1] - 0.1}] [lindex $y 1]
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# C1 and C2 side by side, then C3. Top plates come down on TopMetal1.

set bypass [dict create device cap_cmim width [expr {$bypass_w + 1.2}] \
    params [list w $bypass_w l $bypass_l m 1 nx 1 ny 1 doports 0]]
set comp [dict create device cap_cmim width [expr {$comp_w + 1.2}] \
    params [list w $comp_w l $comp_l m 1 nx 1 ny 1 doports 0]]
set cap_row [place_row [expr {[stack_top $ch4] + 5.2}] $cap_gap [list c1 $bypass c2 $bypass c3 $comp]]

foreach {name top bottom} {c1 outp sense c2 outn sense c3 vctl vss} {
    set bbox [dict get $cap_row $name]
    cap_drops $bbox [expr {[lindex $bbox 0] + 1.5}] [expr {[lindex $bbox 2] - 2.0}] \
        [dict get $ch4 $bottom] [dict get $ch4 $top]
}

# ----------------------------------------------------------------------------
# N-well and its ties
# ----------------------------------------------------------------------------
# One well over both PMOS rows, tied at each end of each row through the
# dummies, which are at vdd.

set well_x {}
foreach row [list $tail_row $pair_row] parts [list $tail_parts $pair_parts] dummies {{td_l td_r} {pd_l pd_r}} {
    foreach name $dummies side {-1 1} {
        lappend well_x {*}[well_tie $row $parts $name $side]
    }
}
set well_x1 [expr {[tcl::mathfunc::min {*}$well_x] - $well_margin}]
set well_x2 [expr {[tcl::mathfunc::max {*}$well_x] + $well_margin}]
rect nwell $well_x1 [expr {$tail_y - $well_margin}] $well_x2 [expr {[row_top $pair_row] + $well_margin}]

# ----------------------------------------------------------------------------
# Buses and straps
# ----------------------------------------------------------------------------
# Every bus between rows runs the full width. Metal4 straps outside the
# rows join the buses of one net, seven on the left and six on the right.

set core_x [span [concat [dict values $nmos_row] [dict values $tail_row] [dict values $pair_row] \
    [dict values $res_row] [dict values $cap_row] [list [list $well_x1 0 $well_x2 0]]]]
set pitch [expr {$strap_w + $strap_gap}]
set straps_l {ibcm d1 vref pb rtop s1 outp}
set straps_r {vdd vctl vss s2 outn sense}
set bus_x1 [expr {[lindex $core_x 0] - 1.0 - [llength $straps_l] * $pitch}]
set bus_x2 [expr {[lindex $core_x 1] + 1.0 + [llength $straps_r] * $pitch}]

set internal {t1 t2 a2 b2}
foreach channel [list $ch0 $ch1 $ch2 $ch3 $ch4] {
    dict for {net bus} $channel {
        if {$net ni $internal} {
            rect m3 $bus_x1 [lindex $bus 0] $bus_x2 [lindex $bus 1]
        }
    }
}

side_risers $core_x $straps_l $straps_r [list $ch0 $ch1 $ch2 $ch3 $ch4]

# ----------------------------------------------------------------------------
# Guard ring and substrate ties
# ----------------------------------------------------------------------------
# The ring is vss and meets the vss bus over the NMOS row at the left.

set ring_x1 [expr {$bus_x1 - $ring_clear}]
set ring_x2 [expr {$bus_x2 + $ring_clear}]
set ring_y1 0.0
set ring_y2 [expr {[row_top $cap_row] + $ring_clear}]

guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_w
ring_to_bus $ring_x1 $ring_w [dict get $ch1 vss] $bus_x1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

bus_ports $bus_x1 [list vdd $ch2 1 vss $ch1 2 outp $ch4 3 outn $ch4 4 vctl $ch4 5 ibcm $ch1 6]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_cmfb
quit -noprompt
