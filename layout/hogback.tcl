# ----------------------------------------------------------------------------
# hogback.tcl : Magic assembly of the hogback macro
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Origin at the lower left corner. Instance, cell, origin x and y, and
# Magic's orientation: 90 turns the cell clockwise, 270 anticlockwise, h
# flips it left to right and 90v swaps x and y. The stages turn by 90, so
# their p halves lie north of the signal axis and their tails west.

set macro_w   385.0
set macro_h   484.0
set supply_ring 5.0
set axis_y    249.0

set placement [list \
    xatt    hb_atten          76.73  80.57  270 \
    xbias   hb_bias           81.07  98.10  90  \
    xcmfb   hb_cmfb          334.01  14.10  0   \
    xswt    hb_inswitch       45.00 167.00  270 \
    xhold   hb_inhold         15.67 256.00  0   \
    xswn    hb_inswitch       42.27 246.00  0   \
    xs1     hb_stage1         78.57 $axis_y 90  \
    xs2     hb_stage2        173.57 $axis_y 90  \
    xs3     hb_stage3        274.57 $axis_y 90  \
    xtap0   hb_tap            81.42 311.00  270 \
    xtap1   hb_tap           129.40 311.00  270 \
    xtap2   hb_tap           234.80 311.00  270 \
    xtap3   hb_tap           333.70 311.00  270 \
    xlst    hb_levelshift    123.85 351.37  h   \
    xlsn    hb_levelshift_on 150.55 351.37  h   \
    xls0    hb_levelshift    177.25 351.37  h   \
    xls1    hb_levelshift    203.95 351.37  h   \
    xls2    hb_levelshift    230.65 351.37  h   \
    xls3    hb_levelshift    257.35 351.37  h   \
    xsupok  hb_supplyok       35.73 356.00  0   \
    xpull   hb_pulldown      127.00 462.00  90  \
    xctl    hb_testctrl       13.00 381.00  0   \
]

# ----------------------------------------------------------------------------
# Cell ports
# ----------------------------------------------------------------------------
# Each port is reached from Metal5 by a via stack at a point of the cell's
# own wiring where every metal above is clear: name, instance, layer and
# point in the cell's own coordinates.

set access {
    s1.inp     xs1    m2  -36.13  42.00
    s1.inn     xs1    m2   36.13  26.80
    s1.outp    xs1    m4    3.90  50.00
    s1.outp_n  xs1    m4   -3.90  51.40
    s1.outn    xs1    m4   -1.30  50.30
    s1.ib1     xs1    m1    0.00   9.80
    s1.vdd     xs1    m3  -21.00  86.49
    s1.vss     xs1    m1   42.93   4.50
    s2.inp     xs2    m2  -20.13  52.00
    s2.inn     xs2    m2   20.13  37.00
    s2.outp    xs2    m4   -2.40  61.90
    s2.outn    xs2    m4    0.80  61.20
    s2.outn_n  xs2    m4   -0.80  60.60
    s2.ib2     xs2    m1    2.00  16.00
    s2.ibf     xs2    m1   30.00   6.235
    s2.vdd     xs2    m3  -21.00  92.61
    s2.vss     xs2    m1   25.40  12.80
    s3.inp     xs3    m2  -15.40  51.00
    s3.inn     xs3    m2   15.40  36.00
    s3.outp_n  xs3    m4   -2.40  57.80
    s3.outn_n  xs3    m4   -0.80  60.50
    s3.outp    xs3    m4    2.40  58.00
    s3.outn    xs3    m4    0.80  60.40
    s3.ib3     xs3    m1    2.70  12.00
    s3.vctl    xs3    m3    9.00  14.88
    s3.vdd     xs3    m3  -21.00  77.49
    s3.vss     xs3    m1   22.42   4.50
    cm.outp    xcmfb  m3  -32.50 127.47
    cm.outn    xcmfb  m3  -35.50 128.97
    cm.vctl    xcmfb  m3  -40.50 131.97
    cm.ibcm    xcmfb  m3  -38.00   1.70
    cm.vdd     xcmfb  m4   31.84  60.00
    cm.vss     xcmfb  m4   35.04  40.00
    bi.ib1     xbias  m3  -83.00  86.74
    bi.ib2     xbias  m3  -83.00  88.24
    bi.ibf     xbias  m3  -83.50 113.18
    bi.ib3     xbias  m3  -83.50 136.62
    bi.ibcm    xbias  m3  -83.50 138.12
    bi.bgo     xbias  m3  -80.00  32.75
    bi.bgi     xbias  m3  -80.00   1.70
    bi.iref    xbias  m4  -67.55  14.00
    bi.vdd     xbias  m3  -70.90 127.62
    bi.vss     xbias  m3  -80.00 151.62
    at.attp    xatt   m4   81.75  58.16
    at.attn    xatt   m4   81.75   1.30
    at.tin     xatt   m4  -65.50   4.40
    at.en      xatt   m4   78.65  61.66
    at.vdd     xatt   m4  -56.80  60.96
    at.vss     xatt   m4  -56.80   1.70
    sn.ap      xswn   m4    1.00  19.67
    sn.an      xswn   m4    1.00 -19.67
    sn.bp      xswn   m4   30.94   3.40
    sn.bn      xswn   m4   30.94  -3.40
    sn.en      xswn   m4   26.49  23.32
    sn.enb     xswn   m4   28.59  23.32
    sn.enb_s   xswn   m4   28.59 -23.00
    sn.vdd     xswn   m4   23.64  22.57
    sn.vss     xswn   m4   12.07 -23.67
    st.ap      xswt   m4    1.00  19.67
    st.an      xswt   m4    1.00 -19.67
    st.bp      xswt   m4   30.94   3.40
    st.bn      xswt   m4   30.94  -3.40
    st.en      xswt   m4   26.49  23.32
    st.enb     xswt   m4   28.59  23.32
    st.vdd     xswt   m4   23.64  22.57
    st.vss     xswt   m4   12.07 -23.67
    ho.ap      xhold  m4   22.80  34.05
    ho.an      xhold  m4   22.80 -34.05
    ho.vdd     xhold  m4    1.35  36.24
    ho.vss     xhold  m4    1.35 -36.24
    su.vddd    xsupok m4  -21.66   5.78
    su.ok      xsupok m4   21.66   3.78
    su.vdd     xsupok m4    0.00  13.70
    su.vss     xsupok m4    0.00  -0.05
    pu.pad     xpull  m4   -4.95  -2.60
    pu.vss     xpull  m4    3.70  -2.10
}

# The six shifters and four taps share their port positions
foreach inst {xlst xlsn xls0 xls1 xls2 xls3} {
    append access "
    $inst.in    $inst m4  -11.78  34.63
    $inst.out   $inst m4    7.06   0.00
    $inst.outb  $inst m4   -6.96   0.00
    $inst.vdd   $inst m4    0.00  17.20
    $inst.vddd  $inst m4    0.00  32.63
    $inst.vss   $inst m4    0.00  30.63
    $inst.ok    $inst m4    0.00  25.12"
}
foreach inst {xtap0 xtap1 xtap2 xtap3} {
    append access "
    $inst.ap    $inst m4    1.00   6.42
    $inst.an    $inst m4    1.00  -6.42
    $inst.bp    $inst m4   16.15   1.15
    $inst.bn    $inst m4   16.15  -1.15
    $inst.en    $inst m4   11.70  -5.00
    $inst.enb   $inst m4   13.80  -7.00
    $inst.vdd   $inst m4    8.85   5.00
    $inst.vss   $inst m4    4.675 -8.67"
}

# ----------------------------------------------------------------------------
# Signal wires
# ----------------------------------------------------------------------------
# Route, budget (ohm), layer, width and points. Metal5 is m5 and TopMetal1
# m6. The input routes run from the pins through the normal input switch
# to stage 1 and are budgeted as a whole; every other route on its own.
# Each differential pair leaves its stage side by side.

set wires {
    input_p   2  m6  3.0  {{1.5 265.67} sn.ap}
    input_p   2  m5  4.0  {{75 249.4} {75 285.13}}
    input_p   2  m6  3.0  {{75 285.13} s1.inp}
    input_n   2  m6  3.0  {{1.5 226.33} sn.an}
    input_n   2  m5  4.0  {{75 242.6} {75 212.87}}
    input_n   2  m6  3.0  {{75 212.87} s1.inn}
    ap_test  20  m5  0.6  {st.bp {41.6 252} {75 252}}
    an_test  20  m5  0.6  {st.bn {48.4 236} {75 236}}
    ap_hold  20  m5  0.6  {ho.ap {40.4 290.05} {40.4 252} {41.6 252}}
    an_hold  20  m5  0.6  {ho.an {38.47 195} {48.4 195} st.bn}
    attp     20  m5  0.6  {at.attp {at.attp st.ap} st.ap}
    attn     20  m5  0.6  {at.attn {at.attn st.an} st.an}
    tin      20  m5  0.6  {at.tin {0.3 at.tin}}
    iref     20  m5  1.0  {bi.iref {bi.iref 0.5}}
    bg       20  m5  0.6  {bi.bgi bi.bgo}
    ib1      20  m5  1.0  {bi.ib1 {bi.ib1 192} {s1.ib1 192} s1.ib1}
    ib2      20  m5  1.0  {bi.ib2 {bi.ib2 186} {s2.ib2 186} {s2.ib2 238}}
    ib2      20  m6  1.8  {{s2.ib2 238} s2.ib2}
    ibf      20  m5  1.0  {bi.ibf {bi.ibf 190}}
    ibf      20  m6  1.8  {{bi.ibf 190} {s2.ibf 190}}
    ibf      20  m5  1.0  {{s2.ibf 190} s2.ibf}
    ib3      20  m5  1.0  {bi.ib3 {bi.ib3 186} {s3.ib3 186} s3.ib3}
    ibcm     20  m5  1.5  {bi.ibcm {bi.ibcm 183.5} {287.5 183.5} {287.5 cm.ibcm} cm.ibcm}
    vctl     20  m5  0.8  {s3.vctl {s3.vctl 195} {cm.vctl 195} cm.vctl}
    s1p      20  m5  0.8  {s1.outn {s2.inp s1.outn} s2.inp}
    s1n      20  m5  0.8  {s1.outp {s2.inn s1.outp} s2.inn}
    s2p      20  m5  0.8  {s2.outp {s3.inp s2.outp} s3.inp}
    s2n      20  m5  0.8  {s2.outn {s3.inn s2.outn} s3.inn}
    outp     20  m5  1.0  {s3.outp {384.5 s3.outp}}
    outn     20  m5  1.0  {s3.outn {384.5 s3.outn}}
    outp_cm  20  m5  1.0  {{341 s3.outp} {341 200} {cm.outp 200} cm.outp}
    outn_cm  20  m6  1.64 {{338 s3.outn} {338 243}}
    outn_cm  20  m5  1.0  {{338 243} {338 204} {cm.outn 204} cm.outn}
    tap0_p   20  m5  0.6  {{75 285.13} xtap0.ap}
    tap0_n   20  m5  0.6  {{76.5 240} {78 240} {78 305} {xtap0.an 305} xtap0.an}
    tap1_p   20  m5  0.6  {s1.outn {s1.outn 306} {xtap1.ap 306} xtap1.ap}
    tap1_n   20  m5  0.6  {s1.outp_n {s1.outp_n 304} {xtap1.an 304} xtap1.an}
    tap2_p   20  m5  0.6  {s2.outp {s2.outp 304} {xtap2.an 304} xtap2.an}
    tap2_n   20  m5  0.6  {s2.outn_n {s2.outn_n 306} {xtap2.ap 306} xtap2.ap}
    tap3_p   20  m5  0.6  {s3.outp_n {s3.outp_n 306} {xtap3.ap 306} xtap3.ap}
    tap3_n   20  m5  0.6  {s3.outn_n {s3.outn_n 304} {xtap3.an 304} xtap3.an}
    busp     20  m6  2.0  {{xtap0.bp 330} {374 330} {374 474}}
    busp     20  m5  2.0  {{374 474} {374 483}}
    busn     20  m6  2.0  {{xtap0.bn 334} {370 334} {370 474}}
    busn     20  m5  2.0  {{370 474} {370 483}}
    en_test  20  m5  1.2  {xlst.out {xlst.out 347.6} {8.0 347.6}}
    en_test  20  m5  2.0  {{8.0 347.6} {8.0 st.en}}
    en_test  20  m5  1.0  {{8.0 st.en} st.en}
    enb_test 20  m5  1.2  {xlst.outb {xlst.outb 345.6} {10.6 345.6}}
    enb_test 20  m5  2.0  {{10.6 345.6} {10.6 st.enb}}
    enb_test 20  m5  1.0  {{10.6 st.enb} st.enb}
    en_norm  20  m5  1.2  {xlsn.out {xlsn.out 344.0} {sn.en 344.0} sn.en}
    enb_norm 20  m5  1.2  {xlsn.outb {xlsn.outb 342.4} {sn.enb 342.4} sn.enb}
    enb_att  20  m5  1.0  {sn.enb_s {sn.enb_s 205} {76.5 205} {76.5 at.en} at.en}
    en_tap0  20  m5  1.2  {xls0.out {xls0.out 340.8} {xtap0.en 340.8} xtap0.en}
    enb_tap0 20  m5  1.2  {xls0.outb {xls0.outb 339.2} {xtap0.enb 339.2} xtap0.enb}
    en_tap1  20  m5  1.2  {xls1.out {xls1.out 337.6} {xtap1.en 337.6} xtap1.en}
    enb_tap1 20  m5  1.2  {xls1.outb {xls1.outb 336.0} {xtap1.enb 336.0} xtap1.enb}
    en_tap2  20  m5  1.2  {xls2.out {xls2.out 336.0} {xtap2.en 336.0} xtap2.en}
    enb_tap2 20  m5  1.2  {xls2.outb {xls2.outb 337.6} {xtap2.enb 337.6} xtap2.enb}
    en_tap3  20  m5  1.2  {xls3.out {xls3.out 339.2} {xtap3.en 339.2} xtap3.en}
    enb_tap3 20  m5  1.2  {xls3.outb {xls3.outb 342.4} {xtap3.enb 342.4} xtap3.enb}
    in_test  20  m5  1.2  {ctl.in_test {xlst.in ctl.in_test} xlst.in}
    in_norm  20  m5  1.2  {ctl.in_norm {xlsn.in ctl.in_norm} xlsn.in}
    tap_en0  20  m5  1.2  {ctl.tap_en0 {xls0.in ctl.tap_en0} xls0.in}
    tap_en1  20  m5  1.2  {ctl.tap_en1 {xls1.in ctl.tap_en1} xls1.in}
    tap_en2  20  m5  1.2  {ctl.tap_en2 {xls2.in ctl.tap_en2} xls2.in}
    tap_en3  20  m5  1.2  {ctl.tap_en3 {xls3.in ctl.tap_en3} xls3.in}
    vddd_ok  20  m5  1.2  {su.ok {105 su.ok} {105 xlst.ok} {xls3.ok+3 xlst.ok}}
    tclk     20  m5  0.6  {{110 483.7} {110 ctl.tclk} ctl.tclk}
    tmode    20  m5  0.6  {{111.5 483.7} {111.5 ctl.tmode} ctl.tmode}
    tsel1    20  m5  0.6  {{113 483.7} {113 ctl.tsel1} ctl.tsel1}
    tsel0    20  m5  0.6  {{114.5 483.7} {114.5 ctl.tsel0} ctl.tsel0}
    trst_n   20  m5  0.6  {{116 483.7} {116 ctl.trst_n} ctl.trst_n}
    trst_pd  20  m5  0.6  {{116 pu.pad} pu.pad}
    vddd     20  m5  0.6  {su.vddd {100.8 su.vddd} {100.8 384.2}}
    vddd_pin 20  m5  2.0  {{16.76 471.5} {16.76 483}}
}

# TopVia1 between Metal5 and TopMetal1, each given as a point and its size
set topvias {
    sn.ap 1.8  {75 285.13} 1.8  s1.inp 1.8
    sn.an 1.8  {75 212.87} 1.8  s1.inn 1.8
    {s2.ib2 238} 1.8  s2.ib2 1.8  {bi.ibf 190} 1.8  {s2.ibf 190} 1.8
    {338 s3.outn} 1.3  {338 243} 1.3
    {xtap0.bp 330} 1.8  {xtap1.bp 330} 1.8  {xtap2.bp 330} 1.8  {xtap3.bp 330} 1.8
    {xtap0.bn 334} 1.8  {xtap1.bn 334} 1.8  {xtap2.bn 334} 1.8  {xtap3.bn 334} 1.8
    {374 474} 1.8  {370 474} 1.8  {100.8 384.2} 1.8  {16.76 471.5} 1.8
}

# bus stubs from each tap's b side up to its TopMetal1 line
foreach tap {xtap0 xtap1 xtap2 xtap3} {
    lappend wires ${tap}_bp 20 m5 0.6 [list $tap.bp "$tap.bp 330"]
    lappend wires ${tap}_bn 20 m5 0.6 [list $tap.bn "$tap.bn 334"]
}

# ----------------------------------------------------------------------------
# Supplies and shields
# ----------------------------------------------------------------------------
# vdd and vddd are on TopMetal1 (m6), vss on TopMetal2 (m7). The rings lie
# one over the other inside the edge. A vss point is stacked up to
# TopMetal2, a vdd or vddd point up to TopMetal1.

set supplies {
    m6  3.0  {{160 270} {381.5 270}}
    m6  2.0  {bi.vdd {bi.vdd 3.5}}
    m6  2.0  {cm.vdd {381.5 cm.vdd}}
    m6  2.0  {at.vdd {3.5 at.vdd}}
    m6  2.0  {st.vdd {3.5 st.vdd}}
    m5  0.6  {sn.vdd {sn.vdd 275}}
    m6  2.0  {{sn.vdd 275} {3.5 275}}
    m6  2.0  {ho.vdd {3.5 ho.vdd}}
    m6  1.8  {xtap0.vdd {381.5 xtap0.vdd}}
    m6  1.8  {{3.5 xlst.vdd} {xls3.vdd+3 xlst.vdd}}
    m6  1.8  {{100 384.2} {xls3.vddd+3 384.2}}
    m5  0.6  {{xlst.vss-12 xlst.vss} {276 xlst.vss}}
    m7  2.4  {s1.vss {3.5 s1.vss}}
    m7  2.4  {s2.vss {381.5 s2.vss}}
    m7  2.4  {s3.vss {s3.vss s2.vss}}
    m7  2.4  {bi.vss {bi.vss 3.5}}
    m7  2.4  {cm.vss {381.5 cm.vss}}
    m7  2.4  {at.vss {at.vss 3.5}}
    m7  2.4  {st.vss {3.5 st.vss}}
    m7  5.0  {{sn.vss 221.05} {3.5 221.05}}
    m7  2.4  {su.vss {3.5 su.vss}}
    m7  2.4  {pu.vss {pu.vss 480.5}}
    m7  2.4  {xtap0.vss {381.5 xtap0.vss}}
    m7  2.4  {{276 xlst.vss} {381.5 xlst.vss}}
    m7  2.2  {{106 413.5} {381.5 413.5}}
}

set vdd_points {
    s1.vdd s2.vdd s3.vdd bi.vdd cm.vdd at.vdd st.vdd {sn.vdd 275} ho.vdd su.vdd
    xtap0.vdd xtap1.vdd xtap2.vdd xtap3.vdd
    xlst.vdd xlsn.vdd xls0.vdd xls1.vdd xls2.vdd xls3.vdd
    xlst.vddd xlsn.vddd xls0.vddd xls1.vddd xls2.vddd xls3.vddd
}
set vss_points {
    s1.vss s2.vss s3.vss bi.vss cm.vss at.vss st.vss sn.vss ho.vss su.vss pu.vss
    xtap0.vss xtap1.vss xtap2.vss xtap3.vss {276 xlst.vss}
}

# TopMetal2 shields: the west edge over the test input's enables, the band
# over the enables and under the level shifters, the band between the taps
# and the signal path, and the normal input's enables
# spans of the vdd ring's west side
set vdd_ring_west {1.0 222.5 269.0 483.0}

set shields {
    1.0    1.0  12.0 483.0
    1.0  335.5 381.5 349.5
    1.0  302.5 381.5 309.0
   66.0  270.0  73.0 337.5
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
# Name, layer, box, class and use, in the order of the subcircuit

set pins {
    vdd     m6    0.0  100.0   1.0  106.0  inout  power
    vddd    m5   15.76 482.0  17.76 484.0  inout  power
    vss     m7    0.0  120.0   1.0  126.0  inout  ground
    inp     m6    0.0  264.17  2.0  267.17 input  signal
    inn     m6    0.0  224.83  2.0  227.83 input  signal
    outp    m5  383.0  246.1 385.0  247.1  output signal
    outn    m5  383.0  247.7 385.0  248.7  output signal
    iref    m5   94.57   0.0  95.57   2.0  input  signal
    tin     m5    0.0   14.77  2.0   15.37 input  signal
    busp    m5  373.0  482.0 375.0  484.0  output signal
    busn    m5  369.0  482.0 371.0  484.0  output signal
    tclk    m5  109.7  482.0 110.3  484.0  input  signal
    trst_n  m5  115.7  482.0 116.3  484.0  input  signal
    tmode   m5  111.2  482.0 111.8  484.0  input  signal
    tsel1   m5  112.7  482.0 113.3  484.0  input  signal
    tsel0   m5  114.2  482.0 114.8  484.0  input  signal
}

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set root       [file normalize [file join [file dirname [info script]] ..]]
set routed     $root/build/flow/results/ihp-sg13g2/hb_testctrl/base
set routed_gds $routed/6_final.gds
set routed_def $routed/6_final.def
set metals     {m1 m2 m3 m4 m5}

# Magic's orientations as transforms of a cell point
proc turn {orient x y} {
    switch -- $orient {
        0   { return [list $x $y] }
        90  { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        v   { return [list $x [expr {-$y}]] }
        h   { return [list [expr {-$x}] $y] }
    }
    error "unknown orientation $orient"
}

proc at {inst x y} {
    lassign [dict get $::instances $inst] origin_x origin_y orient
    lassign [turn $orient $x $y] dx dy
    return [list [expr {$origin_x + $dx}] [expr {$origin_y + $dy}]]
}

# via stack from a cell's layer up to Metal5, 0.5 um square at every level
proc stack {layer x y {half 0.25}} {
    set first [lsearch $::metals $layer]
    for {set k [expr {$first + 1}]} {$k < [llength $::metals]} {incr k} {
        rect via$k [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Sheet resistance of each routing layer, from the kit's technology LEF
proc sheet_resistance {lef} {
    set names {Metal5 m5 TopMetal1 m6 TopMetal2 m7}
    set file [open $lef]
    set layer ""
    set sheet [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> name]} {
            set layer $name
        } elseif {[regexp {RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)} $line -> value] && [dict exists $names $layer]} {
            dict set sheet [dict get $names $layer] $value
        }
    }
    close $file
    foreach layer {m5 m6 m7} {
        require {[dict exists $sheet $layer]} "no sheet resistance for $layer in $lef"
    }
    return $sheet
}

# A point is a pair of coordinates, each a number or an access name with
# an optional offset (s1.inp, s1.inp+2.5), which takes that access's x or y.
proc coordinate {value axis} {
    if {[string is double -strict $value]} {
        return $value
    }
    regexp {^([a-z0-9_.]+?)([+-][0-9.]+)?$} $value -> name offset
    require {[dict exists $::points $name]} "no access point $name"
    set base [lindex [dict get $::points $name] $axis]
    return [expr {$base + ($offset eq "" ? 0 : $offset)}]
}

proc point {spec} {
    if {[llength $spec] == 1} {
        return [dict get $::points $spec]
    }
    return [list [coordinate [lindex $spec 0] 0] [coordinate [lindex $spec 1] 1]]
}

# Straight segments through the points on one layer, with square ends that
# cover the corners. Returns the wire's resistance.
proc path {layer width points} {
    set ohms 0.0
    set half [expr {$width / 2.0}]
    set previous [point [lindex $points 0]]
    foreach spec [lrange $points 1 end] {
        lassign $previous x1 y1
        lassign [point $spec] x2 y2
        require {abs($x1 - $x2) < 1e-6 || abs($y1 - $y2) < 1e-6} "segment $previous to $x2 $y2 on $layer is not straight"
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        set length [expr {abs($x1 - $x2) + abs($y1 - $y2)}]
        set ohms [expr {$ohms + [dict get $::sheet $layer] * $length / $width}]
        set previous [list $x2 $y2]
    }
    return $ohms
}

# TopVia1 between Metal5 and TopMetal1, with 0.2 um more TopMetal1 all
# round, because the kit wants 0.42 um of it about each cut that Magic
# places in the via
proc topvia {spec size} {
    lassign [point $spec] x y
    set pad [expr {$size / 2.0 + 0.2}]
    rect m6 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    set half [expr {$size / 2.0}]
    rect via5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Port at the macro's edge, labelled on its metal
proc pin {name layer x1 y1 x2 y2 index class use} {
    label_port $name $layer $x1 $y1 $x2 $y2 $index
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    select area label
    port class $class
    port use $use
    select clear
}

# TopVia1 and TopVia2 over a Metal5 point, for vss
proc top2via {spec} {
    lassign [point $spec] x y
    rect via5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
}

# The test logic's pins, centred as the flow's DEF places them
proc def_pins {def inst} {
    lassign [dict get $::instances $inst] origin_x origin_y
    set text [read [set file [open $def]]]
    close $file
    require {[regexp {UNITS DISTANCE MICRONS (\d+)} $text -> units]} "no units in $def"
    set count 0
    foreach {-> name x1 y1 x2 y2 x y} [regexp -all -inline -- \
            {- (\S+) \+ NET \S+ \+ DIRECTION \w+ \+ USE SIGNAL\s+\+ PORT\s+\+ LAYER Metal5 \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)\s+\+ FIXED \( (-?\d+) (-?\d+) \) N ;} $text] {
        set name ctl.[string map {[ "" ] ""} $name]
        dict set ::points $name [list [expr {$origin_x + ($x + ($x1 + $x2) / 2.0) / $units}] \
            [expr {$origin_y + ($y + ($y1 + $y2) / 2.0) / $units}]]
        incr count
    }
    require {$count == 11} "$def gives $count fixed Metal5 signal pins, not 11"
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# The cells' GDS is read as it stands, so Magic writes it back unchanged.

set sheet [sheet_resistance $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]

drc off
gds readonly true
gds rescale false
foreach {inst cell x y orient} $placement {
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set file [expr {$cell eq "hb_testctrl" ? $routed_gds : "$root/build/layout/$cell.gds"}]
        require {[file exists $file]} "no layout $file"
        gds read $file
    }
}
load hogback -silent

set instances [dict create]
foreach {inst cell x y orient} $placement {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $inst
    select clear
    dict set instances $inst [list $x $y $orient]
}

# ----------------------------------------------------------------------------
# Port access
# ----------------------------------------------------------------------------

set points [dict create]
foreach {name inst layer x y} $access {
    set point [at $inst $x $y]
    stack $layer {*}$point
    dict set points $name $point
}
def_pins $routed_def xctl

# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------
# Extraction is capacitance only, so each route's resistance is summed
# here from its drawn size, and the assembly stops on one over budget.

set route_ohms   [dict create]
set route_budget [dict create]
foreach {route budget layer width spec} $wires {
    set ohms [path $layer $width $spec]
    dict set route_budget $route $budget
    if {[dict exists $route_ohms $route]} {
        set ohms [expr {$ohms + [dict get $route_ohms $route]}]
    }
    dict set route_ohms $route $ohms
}
foreach {spec size} $topvias {
    topvia $spec $size
}
set over {}
dict for {route ohms} $route_ohms {
    puts [format "route %-9s %6.2f ohm, budget %4.1f" $route $ohms [dict get $route_budget $route]]
    if {$ohms > [dict get $route_budget $route]} {
        lappend over $route
    }
}
require {[llength $over] == 0} "routes over their resistance budget: $over"

# ----------------------------------------------------------------------------
# Supplies, rings and shields
# ----------------------------------------------------------------------------

foreach {layer width spec} $supplies {
    path $layer $width $spec
}
foreach spec $vdd_points {
    topvia $spec 1.8
}
foreach spec $vss_points {
    top2via $spec
}
set inner [expr {1.0 + $supply_ring}]
foreach layer {m6 m7} {
    rect $layer 1.0 1.0 [expr {$macro_w - 1.0}] $inner
    rect $layer 1.0 [expr {$macro_h - $inner}] [expr {$macro_w - 1.0}] [expr {$macro_h - 1.0}]
    rect $layer [expr {$macro_w - $inner}] 1.0 [expr {$macro_w - 1.0}] [expr {$macro_h - 1.0}]
}
rect m7 1.0 1.0 $inner [expr {$macro_h - 1.0}]

# The west side of the vdd ring stops short of the inputs, which cross it
# on TopMetal1.
foreach {y1 y2} $vdd_ring_west {
    rect m6 1.0 $y1 $inner $y2
}
foreach {x1 y1 x2 y2} $shields {
    rect m7 $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Pins and views
# ----------------------------------------------------------------------------

set index 0
foreach {name layer x1 y1 x2 y2 class use} $pins {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2 [incr index] $class $use
}

select top cell
puts "macro box [box values]"

# Magic's hierarchical output drops the cuts of some top-level vias that
# lie over the read-only cells, so it is turned off.
cif *hier write disable
gds write hogback
lef write hogback -hide
quit -noprompt
