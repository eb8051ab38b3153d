* cmloop: output common-mode loop gain by a Tian probe between hb_cmfb and hb_stage3

.include ../spice/hogback.spice
.include harness.spice
.include ../spice/bias_nodeset.spice

.param vinject=1 iinject=0

vdd   vdd  0 {vdd}
vref  vref 0 {vdd}
iref  vref iref 50u

vcm   cm   0 {vdd/2}
rsp   cm   inp 100 noisy=0
rsn   cm   inn 100 noisy=0

* signal path of the macro with the loop opened at vctl
xbias vdd 0 iref ib1 ib2 ib3 ibcm ibf bgo bgo  hb_bias
xs1   vdd 0 inp inn s1n s1p ib1                hb_stage1
xs2   vdd 0 s1p s1n s2p s2n ib2 ibf            hb_stage2
xs3   vdd 0 s2p s2n outp outn ib3 vctl_stage   hb_stage3
xcmfb vdd 0 outp outn vctl_cmfb ibcm           hb_cmfb
xload vdd 0 outp outn lp ln                    hb_quad

* off taps and test switch still load the nodes of the macro
xtap0 vdd 0 inp inn busp busn 0 vdd            hb_tap
xtap1 vdd 0 s1p s1n busp busn 0 vdd            hb_tap
xtap2 vdd 0 s2n s2p busp busn 0 vdd            hb_tap
xtap3 vdd 0 outp outn busp busn 0 vdd          hb_tap
cbp   busp 0 100p
cbn   busn 0 100p

vprobe vctl_cmfb vctl_stage dc 0 ac {vinject}
iprobe 0 vctl_cmfb dc 0 ac {iinject}

.control
set num_threads=1
ac dec 40 1k 10g
let v1 = v(vctl_cmfb)
let i1 = i(vprobe)
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 1k 10g
let v2 = v(vctl_cmfb)
let i2 = i(vprobe)
let loop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=1k
let pm_deg = 180 + phase
let crossover_mhz = crossover / 1e6
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc

.end
