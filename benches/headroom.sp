* headroom: saturation margins with the load held at the crest and trough of 0.8 V p-p

.include ../spice/hogback.spice
.include harness.spice

* supplies and reference
vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}
iref  vref iref 50u

* 100 ohm source per side, differential input set by vsp alone
vcm   cm   0 {vdd/2}
vsp   sp   cm dc 0
esn   sn   cm sp cm -1
rsp   sp   inp 100 noisy=0
rsn   sn   inn 100 noisy=0

xdut  vdd vddd 0 inp inn outp outn iref tin busp busn tclk trst_n tmode tsel1 tsel0 hogback
xload vdd 0 outp outn lp ln hb_quad
xpins 0 tclk trst_n tmode tsel1 tsel0 hb_pins_normal
rtin  tin cm 1k
cbp   busp 0 100p
cbn   busn 0 100p

* ----------------------------------------------------------------------------
* Stage 1 gauges
* ----------------------------------------------------------------------------
* Stage 1 is to be simulated from its extracted layout, whose devices are
* renumbered, so its margins come from kit devices held at its node voltages
* (xdut.xs1.sp, sn, tail and the ports). Between L = 0.45 and 3 um the
* saturation voltage of sg13_hv_nmos lies below the larger of its two end
* values by up to 42 mV, so each device gets a gauge at both lengths and the
* smaller margin is kept. The figure therefore errs low, by up to that amount.

egate1   gauge_g1 0 xdut.ap       0 1
edrain1  gauge_d1 0 xdut.s1n      0 1
esource1 gauge_s1 0 xdut.xs1.sp   0 1
egate2   gauge_g2 0 xdut.an       0 1
edrain2  gauge_d2 0 xdut.s1p      0 1
esource2 gauge_s2 0 xdut.xs1.sn   0 1
egate3   gauge_g3 0 xdut.ib1      0 1
edrain3  gauge_d3 0 xdut.xs1.tail 0 1

xshort1  gauge_d1 gauge_g1 gauge_s1 0 sg13_hv_nmos w=10u l=0.45u ng=1
xlong1   gauge_d1 gauge_g1 gauge_s1 0 sg13_hv_nmos w=10u l=3u    ng=1
xshort2  gauge_d2 gauge_g2 gauge_s2 0 sg13_hv_nmos w=10u l=0.45u ng=1
xlong2   gauge_d2 gauge_g2 gauge_s2 0 sg13_hv_nmos w=10u l=3u    ng=1
xshort3  gauge_d3 gauge_g3 0        0 sg13_hv_nmos w=10u l=0.45u ng=1
xlong3   gauge_d3 gauge_g3 0        0 sg13_hv_nmos w=10u l=3u    ng=1

* ----------------------------------------------------------------------------
* Stage 2 and stage 3 gauges
* ----------------------------------------------------------------------------
* Each gauge has its device's own W, L and ng, body at vss, so that its
* saturation voltage is the device's. Keep the sizes equal to the schematic
* named beside each gauge.

ehold_s1p     held_s1p     0 xdut.s1p      0 1
ehold_s1n     held_s1n     0 xdut.s1n      0 1
ehold_s2p     held_s2p     0 xdut.s2p      0 1
ehold_s2n     held_s2n     0 xdut.s2n      0 1
ehold_outp    held_outp    0 outp          0 1
ehold_outn    held_outn    0 outn          0 1
ehold_ib2     held_ib2     0 xdut.ib2      0 1
ehold_ib3     held_ib3     0 xdut.ib3      0 1
ehold_vctl    held_vctl    0 xdut.vctl     0 1
ehold_s2_sp   held_s2_sp   0 xdut.xs2.sp   0 1
ehold_s2_sn   held_s2_sn   0 xdut.xs2.sn   0 1
ehold_s2_tail held_s2_tail 0 xdut.xs2.tail 0 1
ehold_s3_sp   held_s3_sp   0 xdut.xs3.sp   0 1
ehold_s3_sn   held_s3_sn   0 xdut.xs3.sn   0 1

xstage2_m1 held_s2p     held_s1p  held_s2_sp 0 sg13_hv_nmos w=200u l=0.9u  ng=20 $ hb_stage2 M1
xstage2_m2 held_s2n     held_s1n  held_s2_sn 0 sg13_hv_nmos w=200u l=0.9u  ng=20 $ hb_stage2 M2
xstage2_m3 held_s2_tail held_ib2  0          0 sg13_hv_nmos w=160u l=2u    ng=16 $ hb_stage2 M3

xstage3_m1 held_outp    held_s2p  held_s3_sp 0 sg13_hv_nmos w=160u l=0.45u ng=16 $ hb_stage3 M1
xstage3_m2 held_outn    held_s2n  held_s3_sn 0 sg13_hv_nmos w=160u l=0.45u ng=16 $ hb_stage3 M2
xstage3_m3 held_s3_sp   held_ib3  0          0 sg13_hv_nmos w=80u  l=1u    ng=8  $ hb_stage3 M3
xstage3_m4 held_s3_sn   held_ib3  0          0 sg13_hv_nmos w=80u  l=1u    ng=8  $ hb_stage3 M4
xstage3_m5 held_s3_sp   held_vctl 0          0 sg13_hv_nmos w=50u  l=1u    ng=4  $ hb_stage3 M5
xstage3_m6 held_s3_sn   held_vctl 0          0 sg13_hv_nmos w=50u  l=1u    ng=4  $ hb_stage3 M6

* ----------------------------------------------------------------------------
* Common-mode amplifier gauges
* ----------------------------------------------------------------------------
* The PMOS gauges have their bodies at vdd, as in hb_cmfb, because the error
* pair's sources sit below it and its threshold moves with that.

ehold_cm_pb    held_cm_pb    0 xdut.xcmfb.pb    0 1
ehold_cm_s1    held_cm_s1    0 xdut.xcmfb.s1    0 1
ehold_cm_s2    held_cm_s2    0 xdut.xcmfb.s2    0 1
ehold_cm_sense held_cm_sense 0 xdut.xcmfb.sense 0 1
ehold_cm_vref  held_cm_vref  0 xdut.xcmfb.vref  0 1
ehold_cm_d1    held_cm_d1    0 xdut.xcmfb.d1    0 1

xcmfb_m6  held_cm_s1 held_cm_pb    vdd        vdd sg13_hv_pmos w=32u l=1u   ng=4 $ hb_cmfb M6
xcmfb_m11 held_cm_s2 held_cm_pb    vdd        vdd sg13_hv_pmos w=32u l=1u   ng=4 $ hb_cmfb M11
xcmfb_m7  held_cm_d1 held_cm_sense held_cm_s1 vdd sg13_hv_pmos w=40u l=0.5u ng=4 $ hb_cmfb M7
xcmfb_m8  held_vctl  held_cm_vref  held_cm_s2 vdd sg13_hv_pmos w=40u l=0.5u ng=4 $ hb_cmfb M8
xcmfb_m9  held_cm_d1 held_cm_d1    0          0   sg13_hv_nmos w=8u  l=2u   ng=2 $ hb_cmfb M9
xcmfb_m10 held_vctl  held_cm_d1    0          0   sg13_hv_nmos w=8u  l=2u   ng=2 $ hb_cmfb M10

* ----------------------------------------------------------------------------
* Gauges of hb_bias's cascoded copies
* ----------------------------------------------------------------------------
* M8 and M10 hand ib3 and ibcm to stage 3's and hb_cmfb's diodes, whose Vgs
* sets how much of vdd is left for the cascode. Each gauge has its body at
* its source, as in hb_bias, where every cascode has its own well.

ehold_bias_pg2 held_bias_pg2 0 xdut.xbias.pg2 0 1
ehold_bias_y3  held_bias_y3  0 xdut.xbias.y3  0 1
ehold_bias_y4  held_bias_y4  0 xdut.xbias.y4  0 1
ehold_ibcm     held_ibcm     0 xdut.ibcm      0 1

xbias_m8  held_ib3  held_bias_pg2 held_bias_y3 held_bias_y3 sg13_hv_pmos w=8u l=1u ng=1 $ hb_bias M8
xbias_m10 held_ibcm held_bias_pg2 held_bias_y4 held_bias_y4 sg13_hv_pmos w=8u l=1u ng=1 $ hb_bias M10

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set swing = 0.4

* ----------------------------------------------------------------------------
* One sweep through the trough and the crest
* ----------------------------------------------------------------------------
* The input runs past both states, which lie near +/-13 mV (the load's
* +/-0.4 V over a gain of 22.5 to 24.5 dB is +/-15 to +/-12 mV a side, plus
* the offset). The post reads each state where the load crosses +/-swing,
* linear between two points 2 mV apart, so one operating point serves both.

save v(lp) v(ln)
+ @n.xshort1.nsg13_hv_nmos[vsat] @n.xlong1.nsg13_hv_nmos[vsat]
+ @n.xshort2.nsg13_hv_nmos[vsat] @n.xlong2.nsg13_hv_nmos[vsat]
+ @n.xshort3.nsg13_hv_nmos[vsat] @n.xlong3.nsg13_hv_nmos[vsat]
+ @n.xstage2_m1.nsg13_hv_nmos[vsat] @n.xstage2_m2.nsg13_hv_nmos[vsat]
+ @n.xstage2_m3.nsg13_hv_nmos[vsat]
+ @n.xstage3_m1.nsg13_hv_nmos[vsat] @n.xstage3_m2.nsg13_hv_nmos[vsat]
+ @n.xstage3_m3.nsg13_hv_nmos[vsat] @n.xstage3_m4.nsg13_hv_nmos[vsat]
+ @n.xstage3_m5.nsg13_hv_nmos[vsat] @n.xstage3_m6.nsg13_hv_nmos[vsat]
+ @n.xcmfb_m6.nsg13_hv_pmos[vsat] @n.xcmfb_m11.nsg13_hv_pmos[vsat]
+ @n.xcmfb_m7.nsg13_hv_pmos[vsat] @n.xcmfb_m8.nsg13_hv_pmos[vsat]
+ @n.xcmfb_m9.nsg13_hv_nmos[vsat] @n.xcmfb_m10.nsg13_hv_nmos[vsat]
+ @n.xbias_m8.nsg13_hv_pmos[vsat] @n.xbias_m10.nsg13_hv_pmos[vsat]
+ @n.xload.xq1.nsg13_hv_nmos[vgt] @n.xload.xq2.nsg13_hv_nmos[vgt]
dc vsp -0.03 0.03 2m

* ----------------------------------------------------------------------------
* Margins (Vds - Vdsat) and switch overdrive (Vgs - Vth)
* ----------------------------------------------------------------------------

let held  = v(lp) - v(ln)
let swing = held * 0 + $swing

let stage1_pair_short1 = @n.xshort1.nsg13_hv_nmos[vsat]
let stage1_pair_long1  = @n.xlong1.nsg13_hv_nmos[vsat]
let stage1_pair_short2 = @n.xshort2.nsg13_hv_nmos[vsat]
let stage1_pair_long2  = @n.xlong2.nsg13_hv_nmos[vsat]
let stage1_tail_short3 = @n.xshort3.nsg13_hv_nmos[vsat]
let stage1_tail_long3  = @n.xlong3.nsg13_hv_nmos[vsat]

let stage2_pair_m1 = @n.xstage2_m1.nsg13_hv_nmos[vsat]
let stage2_pair_m2 = @n.xstage2_m2.nsg13_hv_nmos[vsat]
let stage2_tail_m3 = @n.xstage2_m3.nsg13_hv_nmos[vsat]

let stage3_pair_m1 = @n.xstage3_m1.nsg13_hv_nmos[vsat]
let stage3_pair_m2 = @n.xstage3_m2.nsg13_hv_nmos[vsat]
let stage3_tail_m3 = @n.xstage3_m3.nsg13_hv_nmos[vsat]
let stage3_tail_m4 = @n.xstage3_m4.nsg13_hv_nmos[vsat]
let stage3_tail_m5 = @n.xstage3_m5.nsg13_hv_nmos[vsat]
let stage3_tail_m6 = @n.xstage3_m6.nsg13_hv_nmos[vsat]

* The kit's PMOS gives vsat as Vsd - |Vdsat|, the same sense as the NMOS one.
let cmfb_tail_m6    = @n.xcmfb_m6.nsg13_hv_pmos[vsat]
let cmfb_tail_m11   = @n.xcmfb_m11.nsg13_hv_pmos[vsat]
let cmfb_pair_m7    = @n.xcmfb_m7.nsg13_hv_pmos[vsat]
let cmfb_pair_m8    = @n.xcmfb_m8.nsg13_hv_pmos[vsat]
let cmfb_mirror_m9  = @n.xcmfb_m9.nsg13_hv_nmos[vsat]
let cmfb_mirror_m10 = @n.xcmfb_m10.nsg13_hv_nmos[vsat]

let bias_copy_m8  = @n.xbias_m8.nsg13_hv_pmos[vsat]
let bias_copy_m10 = @n.xbias_m10.nsg13_hv_pmos[vsat]

let switch_xq1 = @n.xload.xq1.nsg13_hv_nmos[vgt]
let switch_xq2 = @n.xload.xq2.nsg13_hv_nmos[vgt]

wrdata headroom.dat held swing
+ stage1_pair_short1 stage1_pair_long1 stage1_pair_short2 stage1_pair_long2
+ stage1_tail_short3 stage1_tail_long3
+ stage2_pair_m1 stage2_pair_m2 stage2_tail_m3
+ stage3_pair_m1 stage3_pair_m2
+ stage3_tail_m3 stage3_tail_m4 stage3_tail_m5 stage3_tail_m6
+ cmfb_tail_m6 cmfb_tail_m11 cmfb_pair_m7 cmfb_pair_m8 cmfb_mirror_m9 cmfb_mirror_m10
+ bias_copy_m8 bias_copy_m10
+ switch_xq1 switch_xq2
.endc

.end
