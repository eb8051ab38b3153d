* bgloop: loop gain of the bandgap current generator in hb_bias by a Tian probe

.include ../spice/hogback.spice
.include harness.spice
.include ../spice/bias_nodeset.spice

.param vinject=1 iinject=0

vdd   vdd  0 {vdd}
vref  vref 0 {vdd}
iref  vref iref 50u

* hb_bias with its real loads, the loop opened between its OTA and second stage
xbias vdd 0 iref ib1 ib2 ib3 ibcm ibf bgo bgi  hb_bias
xs1   vdd 0 cm cm s1n s1p ib1                  hb_stage1
xs2   vdd 0 s1p s1n s2p s2n ib2 ibf            hb_stage2
xs3   vdd 0 s2p s2n outp outn ib3 vctl         hb_stage3
xcmfb vdd 0 outp outn vctl ibcm                hb_cmfb
xload vdd 0 outp outn lp ln                    hb_quad
vcm   cm  0 {vdd/2}

vprobe bgo bgi dc 0 ac {vinject}
iprobe 0 bgo dc 0 ac {iinject}

.control
set num_threads=1
ac dec 40 1k 10g
let v1 = v(bgo)
let i1 = i(vprobe)
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 1k 10g
let v2 = v(bgo)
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
