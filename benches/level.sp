* level: drop from vdd to stage 3's input common mode at the operating point

.include ../spice/hogback.spice
.include harness.spice

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}
iref  vref iref 50u

vcm   cm   0 {vdd/2}
rsp   cm   inp 100 noisy=0
rsn   cm   inn 100 noisy=0

xdut  vdd vddd 0 inp inn outp outn iref tin busp busn tclk trst_n tmode tsel1 tsel0 hogback
xload vdd 0 outp outn lp ln hb_quad
xpins 0 tclk trst_n tmode tsel1 tsel0 hb_pins_normal
rtin  tin cm 1k
cbp   busp 0 100p
cbn   busn 0 100p

.control
set num_threads=1
op
let level_drop_v = v(vdd) - (v(xdut.s2p) + v(xdut.s2n)) / 2
let r0_drop_v    = v(vdd) - v(xdut.xs2.cm2)
echo "level_drop_v = $&level_drop_v"
echo "r0_drop_v = $&r0_drop_v"
.endc

.end
