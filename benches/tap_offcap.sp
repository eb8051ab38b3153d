* tap_offcap: off capacitance that each tap puts on its amplifier node

.include ../build/netlist/hb_bias.inc
.include ../build/netlist/hb_stage1.inc
.include ../build/netlist/hb_stage2.inc
.include ../build/netlist/hb_stage3.inc
.include ../build/netlist/hb_cmfb.inc
.include ../spice/bias_nodeset.spice
.include harness.spice

vdd   vdd  0 {vdd}
vref  vref 0 {vdd}
iref  vref iref 50u

* 100 ohm source per side
vcm   cm   0 {vdd/2}
vsp   sp   cm dc 0 ac 0.5
vsn   sn   cm dc 0 ac 0.5 180
rsp   sp   inp 100 noisy=0
rsn   sn   inn 100 noisy=0

* signal path as in the macro, the input switch taken as closed
xbias vdd 0 iref ib1 ib2 ib3 ibcm ibf bgo bgo  hb_bias
xs1   vdd 0 inp inn s1n s1p ib1                hb_stage1
xs2   vdd 0 s1p s1n s2p s2n ib2 ibf            hb_stage2
xs3   vdd 0 s2p s2n outp outn ib3 vctl         hb_stage3
xcmfb vdd 0 outp outn vctl ibcm                hb_cmfb
xload vdd 0 outp outn lp ln                    hb_quad

* Taps off, each a side fed through a zero-volt probe whose current is
* the tap's own, on the shared 100 pF bus held at mid-rail.
v0p   inp  t0p  0
v0n   inn  t0n  0
v1p   s1p  t1p  0
v1n   s1n  t1n  0
v2p   s2n  t2p  0
v2n   s2p  t2n  0
v3p   outp t3p  0
v3n   outn t3n  0
xtap0 vdd 0 t0p t0n busp busn 0 vdd            hb_tap
xtap1 vdd 0 t1p t1n busp busn 0 vdd            hb_tap
xtap2 vdd 0 t2p t2n busp busn 0 vdd            hb_tap
xtap3 vdd 0 t3p t3n busp busn 0 vdd            hb_tap
cbp   busp 0 100p
cbn   busn 0 100p
rbp   busp cm 1meg
rbn   busn cm 1meg

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c0p = imag(i(v0p) / v(inp)) / omega
let c0n = imag(i(v0n) / v(inn)) / omega
let c1p = imag(i(v1p) / v(s1p)) / omega
let c1n = imag(i(v1n) / v(s1n)) / omega
let c2p = imag(i(v2p) / v(s2n)) / omega
let c2n = imag(i(v2n) / v(s2p)) / omega
let c3p = imag(i(v3p) / v(outp)) / omega
let c3n = imag(i(v3n) / v(outn)) / omega
let worst = max(max(max(c0p, c0n), max(c1p, c1n)), max(max(c2p, c2n), max(c3p, c3n)))
let tap_off_ff = worst * 1e15
let tap0_ff = max(c0p, c0n) * 1e15
let tap1_ff = max(c1p, c1n) * 1e15
let tap2_ff = max(c2p, c2n) * 1e15
let tap3_ff = max(c3p, c3n) * 1e15
echo "tap_off_ff = $&tap_off_ff"
echo "tap0_ff = $&tap0_ff"
echo "tap1_ff = $&tap1_ff"
echo "tap2_ff = $&tap2_ff"
echo "tap3_ff = $&tap3_ff"
.endc

.end
