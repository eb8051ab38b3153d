* inhold_break: step left on stage 1's input at the end of the break cycle

.include ../build/netlist/hb_bias.inc
.include ../build/netlist/hb_stage1.inc
.include ../build/netlist/hb_stage2.inc
.include ../build/netlist/hb_inswitch.inc
.include ../build/netlist/hb_atten.inc
.include ../build/netlist/hb_tap.inc
.include ../build/netlist/hb_levelshift.inc
.include ../build/netlist/hb_levelshift_on.inc
.include ../spice/bias_nodeset.spice

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}
iref  vref iref 50u

* 100 ohm source per side at the input common mode
vcm   cm   0 {vdd/2}
rsp   cm   inp 100
rsn   cm   inn 100

* Break at the fastest tclk (20 MHz): in_norm falls on one edge and
* in_test rises on the next, 50 ns later.
vnorm in_norm 0 pwl(0 {vddd} 50n {vddd} 50.2n 0)
vtest in_test 0 pwl(0 0 100n 0 100.2n {vddd})

xlsn  vdd vddd 0 in_norm en_norm enb_norm vdd      hb_levelshift_on
xlst  vdd vddd 0 in_test en_test enb_test vdd      hb_levelshift
xswn  vdd 0 inp inn ap an en_norm enb_norm         hb_inswitch
xswt  vdd 0 attp attn ap an en_test enb_test       hb_inswitch
xatt  vdd 0 tin attp attn enb_norm                 hb_atten
vtin  tin 0 {vdd/2}
xdut  vdd 0 ap an                                  hb_inhold
xtap0 vdd 0 ap an busp busn 0 vdd                  hb_tap
cbp   busp 0 100p
cbn   busn 0 100p
xbias vdd 0 iref ib1 ib2 ib3 ibcm ibf bgo bgo      hb_bias
xs1   vdd 0 ap an s1n s1p ib1                      hb_stage1
xs2   vdd 0 s1p s1n s2p s2n ib2 ibf                hb_stage2

.control
set num_threads=1
option method=gear
tran 0.1n 150n 0 0.2n
let low  = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran ap_before find v(ap) at=49n
meas tran an_before find v(an) at=49n

* The break ends where the first gate of the test switch starts to move.
meas tran t_en  when v(en_test)=low rise=1
meas tran t_enb when v(enb_test)=high fall=1
let t_make = min(t_en, t_enb)
meas tran ap_left find v(ap) at=t_make
meas tran an_left find v(an) at=t_make
let step_left_mv = 1000 * max(abs(ap_left - ap_before), abs(an_left - an_before))
let make_ns = (t_make - 50n) * 1e9
echo "step_left_mv = $&step_left_mv"
echo "make_ns = $&make_ns"
.endc

.end
