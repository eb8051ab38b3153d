# ----------------------------------------------------------------------------
# hb_bias.tcl : Magic layout of the hogback bias and bandgap current
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

set input_w         4
set input_l         1
set ref_w           8
set ref_l           1
set tail_w          4
set tail_l          1
set diode_w         160
set core_w          640
set core_l          0.9
set diode_fingers   16
set core_fingers    64
set rb_w            8
set rb_l            11.7
set cascode_w       80
set cascode_l       0.9
set cascode_fingers 8
set mirror_w        64
set mirror_l        2
set mirror_fingers  8
set output_w        16
set output_l        2
set output_fingers  2
set pullup_w        2
set pullup_l        4
set release_w       4
set release_l       0.45
set kick_w          1
set kick_l          0.45
set pair_w          40
set pair_l          4
set pair_fingers    4
set load_w          16
set load_l          8
set load_fingers    2
set comp_w          44.8
set comp_l          44.8
set second_w        8
set second_l        4
set branch_w        16
set branch_l        4
set branch_fingers  2
set pnp_w           2
set pnp_l           0.7
set pnp_units       8
set ptat_w          1
set ptat_l          189
set zero_w          1
set zero_l          23.1
set inject_w        0.5
set inject_l        6

# ----------------------------------------------------------------------------
# Drawing procedures and placement (um)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set ptat_strips     6
set well_gap        4.2
set block_gap       3.0
set pnp_gap         0.3
set strap_w         0.8
set strap_gap       0.8

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

require {$ref_w == 2 * $tail_w} "the reference row is built of units of tail_w"
require {$diode_fingers % 2 == 0 && $core_fingers == 4 * $diode_fingers} \
    "the core array is two-finger units, four of M12 to one of M11"
require {$diode_w * $core_fingers == $core_w * $diode_fingers} "M11 and M12 share one finger width"
require {$mirror_fingers % 2 == 0 && $output_fingers == 2} "the core mirror is two-finger units"
require {$pair_fingers % 2 == 0} "pair_fingers must be even, each pair device is split in two halves"
require {$load_fingers == 2 && $branch_fingers == 2} "the OTA mirror and the branches are two units each"
require {$ptat_strips % 2 == 0} "R2 and R3 need both ends at the bottom"
require {$pnp_units == 8} "Q2 is the ring of a 3 x 3 array"

set core_finger  [snap [expr {double($core_w) / $core_fingers}]]
set core_units   [expr {($core_fingers + $diode_fingers) / 2}]
set ptat_strip_l [snap [expr {double($ptat_l) / $ptat_strips}]]

set device_opts {topc 0 botc 1 viasrc 100 viadrn 100}
set dummy_opts  {topc 0 botc 1 viasrc 0 viadrn 0}

proc nmos_part {w l nf} {
    return [mos $w $l $nf $::device_opts]
}
proc nmos_dummy {w l} {
    return [mos $w $l 1 $::dummy_opts]
}
proc pmos_part {w l nf} {
    return [pmos $w $l $nf $::device_opts]
}
proc pmos_dummy {w l} {
    return [pmos $w $l 1 $::dummy_opts]
}

drc off
load hb_bias -silent

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------
# The start-up devices at the left end, where their short buses reach,
# then the iref mirror, the cascodes M19 and M20, and M25 and M26 in
# halves A B B A between two dummies.

set load_unit [nmos_part [expr {double($load_w) / $load_fingers}] $load_l 1]
set load_dummy [nmos_dummy [expr {double($load_w) / $load_fingers}] $load_l]
set nmos_parts [list \
    m17 [nmos_part $release_w $release_l 1] \
    m18 [nmos_part $kick_w $kick_l 1] m1 [nmos_part $input_w $input_l 1] \
    m2 [nmos_part $input_w $input_l 1] m27 [nmos_part $second_w $second_l 1] \
    m19 [nmos_part [expr {double($cascode_w) / $cascode_fingers}] $cascode_l $cascode_fingers] \
    m20 [nmos_part [expr {double($cascode_w) / $cascode_fingers}] $cascode_l $cascode_fingers] \
    ld_l $load_dummy m25_a $load_unit m26_a $load_unit m26_b $load_unit m25_b $load_unit ld_r $load_dummy]
set nmos_nets {
    m1    {iref iref vss}       m2    {pg2 iref vss}
    m17   {st nc vss}           m18   {pc st vss}
    m27   {bgg bgi vss}
    m19   {nc2 nc2 nc}          m20   {pc nc2 d12}
    ld_l  {vss "" ""}           ld_r  {vss "" ""}
    m25_a {bgd bgd vss}         m25_b {bgd bgd vss}
    m26_a {bgo bgd vss}         m26_b {bgo bgd vss}
}

set ch0 [bus_stack $ring_clear {bgi iref nc st nc2 bgd}]
set nmos_y [expr {[stack_top $ch0] + 2.0}]
set nmos_row [place_row $nmos_y $unit_gap $nmos_parts]
set ch1 [bus_stack [expr {[row_top $nmos_row] + 1.0}] \
    {vss iref pg2 st bgg bgd bgo nc2 pc nc d12 nc_gate}]

# ----------------------------------------------------------------------------
# Constant-gm core
# ----------------------------------------------------------------------------
# Two-finger units of M11 (a) and M12 (b), B B A B B repeated, which reads
# the same from both ends, so both devices have their centroid at the
# middle of the row.

set core_unit  [nmos_part $core_finger $core_l 2]
set core_dummy [nmos_dummy $core_finger $core_l]
set core_parts [list cd_l $core_dummy]
set core_nets  [dict create cd_l {vss "" ""} cd_r {vss "" ""}]
for {set i 0} {$i < $core_units} {incr i} {
    lappend core_parts u$i $core_unit
    if {$i % 5 == 2} {
        dict set core_nets u$i {nc nc_gate vss}
    } else {
        dict set core_nets u$i {d12 nc_gate r}
    }
}
lappend core_parts cd_r $core_dummy

set core_y [expr {[stack_top $ch1] + 2.0}]
set core_row [place_row $core_y $unit_gap $core_parts]
set ch2 [bus_stack [expr {[row_top $core_row] + 1.0}] {vss nc d12 r pg1_gate pc_gate}]

# ----------------------------------------------------------------------------
# PMOS reference and core mirror
# ----------------------------------------------------------------------------
# M3, M7, M9 in halves around M21, each half mirrored about the middle.
# M13 and M14 as four two-finger units each around M15 and M5.

set ref_unit   [pmos_part $tail_w $ref_l 1]
set ref_dummy  [pmos_dummy $tail_w $ref_l]
set mirror_unit  [pmos_part [expr {double($mirror_w) / $mirror_fingers}] $mirror_l 2]
set mirror_dummy [pmos_dummy [expr {double($mirror_w) / $mirror_fingers}] $mirror_l]
set output_unit  [pmos_part [expr {double($output_w) / $output_fingers}] $output_l $output_fingers]
set upper_parts [list ed_l $ref_dummy \
    m37 [pmos_part $inject_w $inject_l 1] m16 [pmos_part $pullup_w $pullup_l 1] \
    rd_l $ref_dummy m3_a $ref_unit m7_a $ref_unit m9_a $ref_unit \
    m21 [pmos_part $tail_w $tail_l 1] m9_b $ref_unit m7_b $ref_unit m3_b $ref_unit rd_r $ref_dummy \
    md_l $mirror_dummy m13_a $mirror_unit m14_a $mirror_unit m13_b $mirror_unit m14_b $mirror_unit \
    m15 $output_unit m5 $output_unit \
    m14_c $mirror_unit m13_c $mirror_unit m14_d $mirror_unit m13_d $mirror_unit md_r $mirror_dummy]
set upper_nets {
    ed_l  {vdd "" ""}
    rd_l  {vdd "" ""}           rd_r  {vdd "" ""}
    m3_a  {pg1 pg1_gate vdd}    m3_b  {pg1 pg1_gate vdd}
    m7_a  {y3 pg1_gate vdd}     m7_b  {y3 pg1_gate vdd}
    m9_a  {y4 pg1_gate vdd}     m9_b  {y4 pg1_gate vdd}
    m21   {y5 pg1_gate vdd}
    m16   {st pg1_gate vdd}
    m37   {bga_gate pg1_gate vdd}
    md_l  {vdd "" ""}           md_r  {vdd "" ""}
    m13_a {pc pc_gate vdd}      m13_b {pc pc_gate vdd}
    m13_c {pc pc_gate vdd}      m13_d {pc pc_gate vdd}
    m14_a {nc2 pc_gate vdd}     m14_b {nc2 pc_gate vdd}
    m14_c {nc2 pc_gate vdd}     m14_d {nc2 pc_gate vdd}
    m15   {ib1 pc_gate vdd}     m5    {ib2 pc_gate vdd}
}

set upper_y [expr {[stack_top $ch2] + 1.2}]
set upper_row [place_row $upper_y $unit_gap $upper_parts]
set ch3 [bus_stack [expr {[row_top $upper_row] + 1.0}] \
    {vdd pg1 y3 y4 y5 st pc nc2 ib1 ib2 bgg_gate bga_gate bgb_gate}]

# ----------------------------------------------------------------------------
# Bandgap branches and OTA pair
# ----------------------------------------------------------------------------
# M28 to M31 as two units each, A B C D D C B A, and M23 and M24 in
# halves A B B A, each group between two dummies.

set branch_unit  [pmos_part [expr {double($branch_w) / $branch_fingers}] $branch_l 1]
set branch_dummy [pmos_dummy [expr {double($branch_w) / $branch_fingers}] $branch_l]
set pair_unit  [pmos_part [expr {double($pair_w) / $pair_fingers}] $pair_l [expr {$pair_fingers / 2}]]
set pair_dummy [pmos_dummy [expr {double($pair_w) / $pair_fingers}] $pair_l]
set lower_parts [list gd_l $branch_dummy \
    bd_l $branch_dummy m28_a $branch_unit m29_a $branch_unit m30_a $branch_unit \
    m31_a $branch_unit m31_b $branch_unit m30_b $branch_unit m29_b $branch_unit m28_b $branch_unit \
    bd_r $branch_dummy pd_l $pair_dummy m23_a $pair_unit m24_a $pair_unit m24_b $pair_unit m23_b $pair_unit pd_r $pair_dummy]
set lower_nets {
    gd_l  {vdd "" ""}
    bd_l  {vdd "" ""}           bd_r  {vdd "" ""}
    m28_a {bgg bgg_gate vdd}    m28_b {bgg bgg_gate vdd}
    m29_a {bga bgg_gate vdd}    m29_b {bga bgg_gate vdd}
    m30_a {bgb bgg_gate vdd}    m30_b {bgb bgg_gate vdd}
    m31_a {ibf bgg_gate vdd}    m31_b {ibf bgg_gate vdd}
    pd_l  {vdd "" ""}           pd_r  {vdd "" ""}
    m23_a {bgd bga_gate bgt}    m23_b {bgd bga_gate bgt}
    m24_a {bgo bgb_gate bgt}    m24_b {bgo bgb_gate bgt}
}

set lower_y [expr {[stack_top $ch3] + 1.2}]
set lower_row [place_row $lower_y $unit_gap $lower_parts]
set ch4 [bus_stack [expr {[row_top $lower_row] + 1.0}] \
    {vdd bgg bga bgb ibf bgd bgo bgt pg2_gate}]

# ----------------------------------------------------------------------------
# Cascodes
# ----------------------------------------------------------------------------
# M4, M8, M10 and M22 in the order of the reference row, every unit in its
# own well tied to its source.

set cascode_unit  [pmos_part $tail_w $ref_l 1]
set cascode_dummy [pmos_dummy $tail_w $ref_l]
set cascode_parts [list kd_l $cascode_dummy m4_a $cascode_unit m8_a $cascode_unit \
    m10_a $cascode_unit m22 [pmos_part $tail_w $tail_l 1] m10_b $cascode_unit \
    m8_b $cascode_unit m4_b $cascode_unit kd_r $cascode_dummy]
set cascode_nets {
    kd_l  {vdd "" ""}           kd_r  {vdd "" ""}
    m4_a  {pg2 pg2_gate pg1}    m4_b  {pg2 pg2_gate pg1}
    m8_a  {ib3 pg2_gate y3}     m8_b  {ib3 pg2_gate y3}
    m10_a {ibcm pg2_gate y4}    m10_b {ibcm pg2_gate y4}
    m22   {bgt pg2_gate y5}
}

set cascode_y [expr {[stack_top $ch4] + 1.2}]
set cascode_row [place_row $cascode_y $well_gap $cascode_parts]
set ch5 [bus_stack [expr {[row_top $cascode_row] + 1.0}] \
    {vdd pg1 y3 y4 y5 pg2 ib3 ibcm bgt r bga bgb a_low b_low bgc bgo vss}]

wire_row $nmos_row $nmos_parts $nmos_nets $ch0 $ch1
wire_row $core_row $core_parts $core_nets $ch1 $ch2
wire_row $upper_row $upper_parts $upper_nets $ch2 $ch3
wire_row $lower_row $lower_parts $lower_nets $ch3 $ch4
wire_row $cascode_row $cascode_parts $cascode_nets $ch4 $ch5

# ----------------------------------------------------------------------------
# Resistors, bandgap diodes and compensation capacitor
# ----------------------------------------------------------------------------
# R1 between two dummies, then R2 (a) and R3 (b) as six strips in series
# each, interleaved strip by strip between two dummies, then R4. The
# diodes and C1 follow on the right.

set rb_strip   [rppd $rb_w $rb_l 1]
set ptat_strip [rppd $ptat_w $ptat_strip_l 1]
set res_parts  [list rbd_l $rb_strip r1 $rb_strip rbd_r $rb_strip sd_l $ptat_strip]
for {set i 1} {$i <= 2 * $ptat_strips} {incr i} {
    lappend res_parts s$i $ptat_strip
}
lappend res_parts sd_r $ptat_strip r4 [rppd $zero_w $zero_l 1]

set comp [dict create device cap_cmim width [expr {$comp_w + 1.2}] \
    params [list w $comp_w l $comp_l wmax $comp_w lmax $comp_l m 1 nx 1 ny 1 doports 0]]

# the kit's pnpMPA box about its emitter, measured on the generator
set pnp_half_x  3.18
set pnp_half_y  2.53
set pnp_pitch_x [expr {2 * $pnp_half_x + $pnp_gap}]
set pnp_pitch_y [expr {2 * $pnp_half_y + $pnp_gap}]
set array_w     [expr {3 * $pnp_pitch_x - $pnp_gap}]

set row_w [expr {[row_width $res_gap $res_parts] + 2 * $block_gap + $array_w + $comp_w + 1.2}]
set res_x [expr {-$row_w / 2.0}]
set res_y [expr {[stack_top $ch5] + 1.5}]
set res_row [place_from $res_x $res_y $res_gap $res_parts]
set res_right [lindex [span [dict values $res_row]] 1]
set ch6 [bus_stack [expr {[row_top $res_row] + 1.35}] {a_high b_high bgc vss}]

# strip {bottom top}
set res_nets [dict create r1 {r vss} r4 {bgb bgc}]
for {set i 1} {$i <= 2 * $ptat_strips} {incr i} {
    set k [expr {($i + 1) / 2}]
    set side [expr {$i % 2 ? "a" : "b"}]
    if {$k == 1} {
        set bottom [expr {$side eq "a" ? "bga" : "bgb"}]
    } elseif {$k == $ptat_strips} {
        set bottom vss
    } else {
        set bottom ${side}_low
    }
    dict set res_nets s$i [list $bottom ${side}_high]
}
strip_drops $res_row $res_nets $ch5 $ch6
strip_dummies $res_row {rbd_l rbd_r sd_l sd_r} [dict get $ch6 vss]

# Strip k of a resistor joins k + 1 at the top for odd k and at the bottom
# for even k, each link over its own strips only.
for {set k 1} {$k < $ptat_strips} {incr k} {
    foreach offset {-1 0} side {a b} {
        set first [expr {2 * $k + $offset}]
        set x [span [list [dict get $res_row s$first] [dict get $res_row s[expr {$first + 2}]]]]
        set y [expr {$k % 2 ? [dict get $ch6 ${side}_high] : [dict get $ch5 ${side}_low]}]
        rect m3 [expr {[lindex $x 0] + 0.1}] [lindex $y 0] [expr {[lindex $x 1] - 0.1}] [lindex $y 1]
    }
}

# ----------------------------------------------------------------------------
# Bandgap diodes
# ----------------------------------------------------------------------------
# Q1 in the middle of a 3 x 3 array and the eight units of Q2 around it.
# Emitters are on Metal2: the side columns join on Metal2, the top and
# bottom rows on Metal3. Each base is tied to its collector on Metal1.

set array_x [expr {$res_right + $block_gap}]
set array_y [expr {[stack_top $ch5] + 1.5}]
for {set j 0} {$j < 3} {incr j} {
    for {set i 0} {$i < 3} {incr i} {
        set cx($i,$j) [expr {$array_x + $pnp_half_x + $i * $pnp_pitch_x}]
        set cy($i,$j) [expr {$array_y + $pnp_half_y + $j * $pnp_pitch_y}]
        set name [expr {$i == 1 && $j == 1 ? "q1" : "q2_$i$j"}]
        box values [snap [expr {$cx($i,$j) - 1.36}]]um [snap [expr {$cy($i,$j) - 0.71}]]um \
            [snap [expr {$cx($i,$j) - 1.36}]]um [snap [expr {$cy($i,$j) - 0.71}]]um
        magic::gencell sg13g2::pnpMPA $name w $pnp_w l $pnp_l
        foreach side {-1 1} {
            rect m1 [expr {$cx($i,$j) + $side * 1.28}] [expr {$cy($i,$j) - 0.3}] \
                [expr {$cx($i,$j) + $side * 2.8}] [expr {$cy($i,$j) + 0.3}]
        }
    }
}
set array_x2 [expr {$array_x + $array_w}]
set array_y2 [expr {$array_y + 3 * $pnp_pitch_y - $pnp_gap}]

# collector rings joined across the gaps
for {set i 0} {$i < 2} {incr i} {
    rect m1 [expr {$cx($i,0) + 2.59}] [expr {$cy(0,0) - 2.15}] [expr {$cx([expr {$i + 1}],0) - 2.59}] \
        [expr {$cy(0,2) + 2.15}]
}
for {set j 0} {$j < 2} {incr j} {
    rect m1 [expr {$cx(0,0) - 2.8}] [expr {$cy(0,$j) + 1.94}] [expr {$cx(2,0) + 2.8}] \
        [expr {$cy(0,[expr {$j + 1}]) - 1.94}]
}

foreach i {0 2} {
    vstrip m2 $cx($i,0) 0.6 $cy($i,0) $cy($i,2)
}
foreach j {0 2} {
    rect m3 [expr {$cx(0,$j) - 0.3}] [expr {$cy(0,$j) - 0.3}] [expr {$cx(2,$j) + 0.3}] [expr {$cy(0,$j) + 0.3}]
    foreach i {0 1 2} {
        rect via2 [expr {$cx($i,$j) - 0.3}] [expr {$cy($i,$j) - 0.2}] [expr {$cx($i,$j) + 0.3}] [expr {$cy($i,$j) + 0.2}]
    }
}

# Q1 to bga and the Q2 emitters to bgc, on Metal4 down to their buses
set q1_x [expr {$cx(1,1) + 0.5}]
rect via2 [expr {$cx(1,1) - 0.7}] [expr {$cy(1,1) - 0.2}] [expr {$cx(1,1) - 0.1}] [expr {$cy(1,1) + 0.2}]
rect m3 [expr {$cx(1,1) - 0.8}] [expr {$cy(1,1) - 0.4}] [expr {$cx(1,1) + 0.95}] [expr {$cy(1,1) + 0.4}]
drop4 $q1_x [expr {$cy(1,1) + 0.4}] [dict get $ch5 bga]
vstrip via3 $q1_x 0.6 [expr {$cy(1,1) - 0.3}] [expr {$cy(1,1) + 0.3}]

set bgc_x [expr {($cx(0,0) + $cx(1,0)) / 2.0}]
drop4 $bgc_x [expr {$cy(0,0) + 0.3}] [dict get $ch5 bgc]
vstrip via3 $bgc_x 0.6 [expr {$cy(0,0) - 0.2}] [expr {$cy(0,0) + 0.2}]

# ----------------------------------------------------------------------------
# Compensation capacitor
# ----------------------------------------------------------------------------

set cap_row [place_from [expr {$array_x2 + $block_gap}] [expr {[stack_top $ch5] + 5.2}] 0 [list c1 $comp]]
set cap_box [dict get $cap_row c1]
cap_drops $cap_box [expr {[lindex $cap_box 0] + 1.5}] [expr {[lindex $cap_box 2] - 2.0}] \
    [dict get $ch5 vss] [dict get $ch5 bgo]

# ----------------------------------------------------------------------------
# N-wells and their ties
# ----------------------------------------------------------------------------
# One vdd well over both PMOS rows, tied at the row ends through the
# dummies. Every cascode unit has its own well with a tie on its right,
# joined to its source, or to the dummy itself.

# A tie across the well under each row keeps every PMOS within the
# latch-up distance of it. Its ends rise on Metal1 to the end ties.
set well_x {}
foreach row [list $upper_row $lower_row] parts [list $upper_parts $lower_parts] \
        dummies {{ed_l md_r} {gd_l pd_r}} y [list $upper_y $lower_y] {
    set ends {}
    foreach name $dummies side {-1 1} {
        set tie [well_tie $row $parts $name $side]
        lappend ends $tie
        lappend well_x {*}$tie
    }
    set box [inner [dict get $row [lindex $dummies 0]] [dict get $parts [lindex $dummies 0]]]
    ntap [lindex $ends 0 0] [expr {$y - 1.5}] [lindex $ends 1 1] [expr {$y - 0.9}]
    foreach tie $ends {
        rect m1 [lindex $tie 0] [expr {$y - 1.5}] [lindex $tie 1] [expr {[lindex $box 1] + 0.5}]
    }
}
set well_x1 [expr {[tcl::mathfunc::min {*}$well_x] - $well_margin}]
set well_x2 [expr {[tcl::mathfunc::max {*}$well_x] + $well_margin}]
rect nwell $well_x1 [expr {$upper_y - 1.5 - $well_margin}] $well_x2 [expr {[row_top $lower_row] + $well_margin}]

foreach {name part} $cascode_parts {
    set bbox [dict get $cascode_row $name]
    lassign [well_tie $cascode_row $cascode_parts $name 1] x1 x2
    rect nwell [lindex $bbox 0] [expr {$cascode_y - $well_margin}] [expr {$x2 + $well_margin}] \
        [expr {[row_top $cascode_row] + $well_margin}]
}

# ----------------------------------------------------------------------------
# Buses and straps
# ----------------------------------------------------------------------------
# Buses run the full width, except the ones over the resistors, which
# stop at the resistors and reach the straps on the left. Metal4 straps
# outside the rows join the buses of one net.

set core_x [span [concat [dict values $nmos_row] [dict values $core_row] [dict values $upper_row] \
    [dict values $lower_row] [dict values $cascode_row] [dict values $res_row] [list $cap_box] \
    [list [list $well_x1 0 $well_x2 0] [list $array_x 0 $array_x2 0]]]]

set channels [list $ch0 $ch1 $ch2 $ch3 $ch4 $ch5 $ch6]
set internal {a_low b_low a_high b_high}
set nets {}
foreach channel $channels {
    foreach name [dict keys $channel] {
        set net [regsub {_gate$} $name ""]
        if {$net ni $internal} {
            dict lappend nets $net $name
        }
    }
}
set straps_l {}
set straps_r {}
dict for {net names} $nets {
    set count 0
    foreach channel $channels {
        foreach name $names {
            if {[dict exists $channel $name]} {
                incr count
            }
        }
    }
    if {$count < 2} {
        continue
    }
    if {$net in {vss bgc st} || [llength $straps_l] <= [llength $straps_r]} {
        lappend straps_l $net
    } else {
        lappend straps_r $net
    }
}

# The core's start-up net carries a few uA, so its bus stops past its own
# devices rather than running the full width.
set all_boxes [dict merge $nmos_row $upper_row $lower_row]
set short_ends [dict create]
foreach {net devices} {st {m17 m18 m16}} {
    set boxes {}
    foreach name $devices {
        lappend boxes [dict get $all_boxes $name]
    }
    dict set short_ends $net [expr {[lindex [span $boxes] 1] + 0.5}]
}

set pitch  [expr {$strap_w + $strap_gap}]
set bus_x1 [expr {[lindex $core_x 0] - 1.0 - [llength $straps_l] * $pitch}]
set bus_x2 [expr {[lindex $core_x 1] + 1.0 + [llength $straps_r] * $pitch}]

foreach channel $channels {
    dict for {net bus} $channel {
        if {$net in $internal} {
            continue
        }
        set x2 [expr {$channel eq $ch6 ? $res_right : $bus_x2}]
        if {[dict exists $short_ends [regsub {_gate$} $net ""]]} {
            set x2 [dict get $short_ends [regsub {_gate$} $net ""]]
        }
        rect m3 $bus_x1 [lindex $bus 0] $x2 [lindex $bus 1]
    }
}

side_risers $core_x $straps_l $straps_r $channels

# ----------------------------------------------------------------------------
# Guard ring and substrate ties
# ----------------------------------------------------------------------------
# The ring is vss and meets the vss bus over the NMOS row at the left. A
# tie across the cell under each NMOS row keeps it within the latch-up
# distance, and the diode array's rings reach the ring on Metal1.

set ring_x1 [expr {$bus_x1 - $ring_clear}]
set ring_x2 [expr {$bus_x2 + $ring_clear}]
set ring_y1 0.0
set ring_y2 [expr {max([row_top $cap_row], [stack_top $ch6], $array_y2) + $ring_clear}]

guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_w
foreach y [list $nmos_y $core_y] {
    tap $ring_x1 [expr {$y - 1.5}] $ring_x2 [expr {$y - 0.9}]
}
rect m1 [expr {$cx(1,0) - 0.5}] [expr {$cy(1,2) + 2.0}] [expr {$cx(1,0) + 0.5}] $ring_y2
ring_to_bus $ring_x1 $ring_w [dict get $ch1 vss] $bus_x1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

bus_ports $bus_x1 [list vdd $ch3 1 vss $ch1 2 iref $ch1 3 ib1 $ch3 4 ib2 $ch3 5 \
    ib3 $ch5 6 ibcm $ch5 7 ibf $ch4 8 bgo $ch4 9 bgi $ch0 10]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write hb_bias
quit -noprompt
