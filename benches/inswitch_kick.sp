* inswitch_kick: step kicked onto stage 1's input as the normal input switch opens

.include ../build/netlist/hb_bias.inc
.include ../build/netlist/hb_stage1.inc
.include ../build/netlist/hb_stage2.inc
.include ../build/netlist/hb_inhold.inc
.include ../build/netlist/hb_atten.inc
.include ../build/netlist/hb_tap.inc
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

* in_norm falls as from a logic flop, vddd_ok held high
vin   in_norm 0 pwl(0 {vddd} 50n {vddd} 50.2n 0)

xlsn  vdd vddd 0 in_norm en_norm enb_norm vdd      hb_levelshift_on
xdut  vdd 0 inp inn ap an en_norm enb_norm         hb_inswitch

* neighbours of ap and an in the macro
xswt  vdd 0 attp attn ap an 0 vdd                  hb_inswitch
xatt  vdd 0 tin attp attn enb_norm                 hb_atten
vtin  tin 0 {vdd/2}
xhold vdd 0 ap an                                  hb_inhold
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
let cm   = (v(ap) + v(an)) / 2
let diff = v(ap) - v(an)
let low  = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran cm_before   find cm   at=49n
meas tran diff_before find diff at=49n
meas tran t_en  when v(en_norm)=low fall=1
meas tran t_enb when v(enb_norm)=high rise=1

* The switch is open once both gates have crossed. From then to the end of
* the shortest break (50 ns after in_norm falls) nothing drives the node
* but the hold.
let t_open = max(t_en, t_enb)
meas tran cm_low    min cm   from=t_open to=100n
meas tran cm_high   max cm   from=t_open to=100n
meas tran diff_low  min diff from=t_open to=100n
meas tran diff_high max diff from=t_open to=100n

* dip while the PMOS still conducts, before the switch is open
meas tran glitch_low min cm from=50n to=t_open
let kick_cm_mv   = 1000 * max(abs(cm_low - cm_before), abs(cm_high - cm_before))
let kick_diff_mv = 1000 * max(abs(diff_low - diff_before), abs(diff_high - diff_before))
let glitch_mv    = 1000 * abs(glitch_low - cm_before)
let open_ns      = (t_open - 50n) * 1e9
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "glitch_mv = $&glitch_mv"
echo "open_ns = $&open_ns"
.endc

.end
