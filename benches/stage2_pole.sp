* stage2_pole: pole of hb_stage2 between hb_stage1 and hb_stage3

.include ../build/netlist/hb_bias.inc
.include ../build/netlist/hb_stage1.inc
.include ../build/netlist/hb_stage3.inc
.include ../build/netlist/hb_cmfb.inc
.include harness.spice

vdd   vdd  0 {vdd}
vref  vref 0 {vdd}
iref  vref iref 50u

* 100 ohm source per side
vcm   cm   0 {vdd/2}
vsp   sp   cm dc 0 ac 0.5
esn   sn   cm sp cm -1
rsp   sp   inp 100
rsn   sn   inn 100

xbias vdd 0 iref ib1 ib2 ib3 ibcm ibf bgo bgo hb_bias
xs1   vdd 0 inp inn s1p s1n ib1           hb_stage1
xdut  vdd 0 s1p s1n s2p s2n ib2 ibf       hb_stage2
xs3   vdd 0 s2p s2n outp outn ib3 vctl    hb_stage3
xcmfb vdd 0 outp outn vctl ibcm           hb_cmfb
xload vdd 0 outp outn lp ln               hb_quad

.control
set num_threads=1
ac dec 50 100k 10g
let gain = mag(v(s2p, s2n) / v(s1p, s1n))
meas ac gain_1m find gain at=1meg
let edge = gain_1m / sqrt(2)
meas ac pole when gain = $&edge fall=1
let stage2_pole_mhz = pole / 1e6
echo "stage2_pole_mhz = $&stage2_pole_mhz"
echo "stage2_gain = $&gain_1m"
.endc

.end
