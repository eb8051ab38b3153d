* atten_settle: hb_atten settling after en rises, into the test switch and stage 1

.include ../build/netlist/hb_bias.inc
.include ../build/netlist/hb_stage1.inc
.include ../build/netlist/hb_stage2.inc
.include ../build/netlist/hb_inswitch.inc
.include ../build/netlist/hb_inhold.inc
.include ../build/netlist/hb_tap.inc
.include ../build/netlist/hb_levelshift.inc
.include ../build/netlist/hb_levelshift_on.inc

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}
iref  vref iref 50u

* normal input at rest, 100 ohm per side
vcm   cm   0 {vdd/2}
rsp   cm   inp 100 noisy=0
rsn   cm   inn 100 noisy=0

* tester on tin through 50 ohm, at the upper level
vtin  dtin 0 {vdd/2+0.25}
rtin  dtin tin 50

* Logic outputs at vddd, vddd_ok high: the break clears in_norm at 100 ns,
* and the make sets in_test one tclk later, 100 ns at the tester's 10 MHz.
* The switch's kick at the make lands after the attenuator has settled
* once, so a slower clock gives the later, larger figure.
vnorm in_norm 0 pwl(0 {vddd} 100n {vddd} 100.5n 0)
vtest in_test 0 pwl(0 0 200n 0 200.5n {vddd})
xlsn  vdd vddd 0 in_norm en_norm enb_norm vdd       hb_levelshift_on
xlst  vdd vddd 0 in_test en_test enb_test vdd       hb_levelshift

* attenuator and its load as in the macro, tap 0 off
xbias vdd 0 iref ib1 ib2 ib3 ibcm ibf bgo bgo       hb_bias
xdut  vdd 0 tin attp attn enb_norm                  hb_atten
xswn  vdd 0 inp inn ap an en_norm enb_norm          hb_inswitch
xswt  vdd 0 attp attn ap an en_test enb_test        hb_inswitch
xhold vdd 0 ap an                                   hb_inhold
xtap0 vdd 0 ap an busp busn 0 vdd                   hb_tap
xs1   vdd 0 ap an s1n s1p ib1                       hb_stage1
xs2   vdd 0 s1p s1n s2p s2n ib2 ibf                 hb_stage2
cbp   busp 0 100p
cbn   busn 0 100p

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 3u 0 5n
* settling band, a tenth of the test gain's 0.3 dB on a 12.5 mV reading
let band = 40e-6
let diff = v(attp) - v(attn)
let cm = (v(attp) + v(attn)) / 2
meas tran enabled when v(enb_norm) = {vdd/2} rise=1
meas tran diff_final avg diff from=2.8u to=3u
meas tran cm_final avg cm from=2.8u to=3u
let diff_error = abs(diff - diff_final)
let cm_error = abs(cm - cm_final)
meas tran diff_last when diff_error = $&band cross=last
meas tran cm_last when cm_error = $&band cross=last
let diff_settle_us = (diff_last - enabled) * 1e6
let cm_settle_us = (cm_last - enabled) * 1e6
let settle_us = max(diff_settle_us, cm_settle_us)
echo "diff_settle_us = $&diff_settle_us"
echo "cm_settle_us = $&cm_settle_us"
echo "settle_us = $&settle_us"
let diff_final_mv = diff_final * 1e3
echo "diff_final_mv = $&diff_final_mv"
echo "cm_final_v = $&cm_final"
.endc

.end
