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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set swing = 0.4

* ----------------------------------------------------------------------------
* Inputs that put the load at the crest and the trough
* ----------------------------------------------------------------------------

save v(lp) v(ln)
dc vsp -0.1 0.1 2m
let vod = v(lp) - v(ln)
let crest_target = $swing
let trough_target = -$swing
meas dc crest_input when vod=crest_target
meas dc trough_input when vod=trough_target

* ----------------------------------------------------------------------------
* Both states in one sweep of two points
* ----------------------------------------------------------------------------
* The sweep stops a little past the crest, because the six digits that reach
* the dc line can round the step up and drop the crest point.

let step = crest_input - trough_input
let stop = crest_input + 1e-3 * step
set trough = "$&trough_input"
set stop = "$&stop"
set step = "$&step"

save v(lp) v(ln)
+ @n.xshort1.nsg13_hv_nmos[vsat] @n.xlong1.nsg13_hv_nmos[vsat]
+ @n.xshort2.nsg13_hv_nmos[vsat] @n.xlong2.nsg13_hv_nmos[vsat]
+ @n.xshort3.nsg13_hv_nmos[vsat] @n.xlong3.nsg13_hv_nmos[vsat]
+ @n.xdut.xs2.xm1.nsg13_hv_nmos[vsat] @n.xdut.xs2.xm2.nsg13_hv_nmos[vsat]
+ @n.xdut.xs2.xm3.nsg13_hv_nmos[vsat]
+ @n.xdut.xs3.xm1.nsg13_hv_nmos[vsat] @n.xdut.xs3.xm2.nsg13_hv_nmos[vsat]
+ @n.xdut.xs3.xm3.nsg13_hv_nmos[vsat] @n.xdut.xs3.xm4.nsg13_hv_nmos[vsat]
+ @n.xdut.xs3.xm5.nsg13_hv_nmos[vsat] @n.xdut.xs3.xm6.nsg13_hv_nmos[vsat]
+ @n.xload.xq1.nsg13_hv_nmos[vgt] @n.xload.xq2.nsg13_hv_nmos[vgt]
dc vsp $trough $stop $step

* ----------------------------------------------------------------------------
* Margins (Vds - Vdsat) and switch overdrive (Vgs - Vth)
* ----------------------------------------------------------------------------

let held  = v(lp) - v(ln)
let swing = $swing

let stage1_pair_short1 = @n.xshort1.nsg13_hv_nmos[vsat]
let stage1_pair_long1  = @n.xlong1.nsg13_hv_nmos[vsat]
let stage1_pair_short2 = @n.xshort2.nsg13_hv_nmos[vsat]
let stage1_pair_long2  = @n.xlong2.nsg13_hv_nmos[vsat]
let stage1_tail_short3 = @n.xshort3.nsg13_hv_nmos[vsat]
let stage1_tail_long3  = @n.xlong3.nsg13_hv_nmos[vsat]

let stage2_pair_xm1 = @n.xdut.xs2.xm1.nsg13_hv_nmos[vsat]
let stage2_pair_xm2 = @n.xdut.xs2.xm2.nsg13_hv_nmos[vsat]
let stage2_tail_xm3 = @n.xdut.xs2.xm3.nsg13_hv_nmos[vsat]

let stage3_pair_xm1 = @n.xdut.xs3.xm1.nsg13_hv_nmos[vsat]
let stage3_pair_xm2 = @n.xdut.xs3.xm2.nsg13_hv_nmos[vsat]
let stage3_tail_xm3 = @n.xdut.xs3.xm3.nsg13_hv_nmos[vsat]
let stage3_tail_xm4 = @n.xdut.xs3.xm4.nsg13_hv_nmos[vsat]
let stage3_tail_xm5 = @n.xdut.xs3.xm5.nsg13_hv_nmos[vsat]
let stage3_tail_xm6 = @n.xdut.xs3.xm6.nsg13_hv_nmos[vsat]

let switch_xq1 = @n.xload.xq1.nsg13_hv_nmos[vgt]
let switch_xq2 = @n.xload.xq2.nsg13_hv_nmos[vgt]

wrdata headroom.dat held swing
+ stage1_pair_short1 stage1_pair_long1 stage1_pair_short2 stage1_pair_long2
+ stage1_tail_short3 stage1_tail_long3
+ stage2_pair_xm1 stage2_pair_xm2 stage2_tail_xm3
+ stage3_pair_xm1 stage3_pair_xm2
+ stage3_tail_xm3 stage3_tail_xm4 stage3_tail_xm5 stage3_tail_xm6
+ switch_xq1 switch_xq2
.endc

.end
