* stage3_bw: bandwidth of hb_stage3 from stage 2's outputs to the switch quad

.include ../build/netlist/hb_bias.inc
.include ../build/netlist/hb_stage2.inc
.include ../build/netlist/hb_cmfb.inc
.include harness.spice

vdd   vdd  0 {vdd}
vref  vref 0 {vdd}
iref  vref iref 50u

* stage 1's output common mode, 0.90 to 1.15 V under vdd in the macro
vcm   cm   0 {vdd - 1.0}
vsp   s1p  cm dc 0 ac 0.5
vsn   s1n  cm dc 0 ac 0.5 180

xbias vdd 0 iref ib1 ib2 ib3 ibcm ibf bgo bgo hb_bias
xs2   vdd 0 s1p s1n s2p s2n ib2 ibf hb_stage2
xdut  vdd 0 s2p s2n outp outn ib3 vctl hb_stage3
xcmfb vdd 0 outp outn vctl ibcm hb_cmfb
xload vdd 0 outp outn lp ln hb_quad

* mirror input of stage 1
xm1   ib1  ib1  0 0 sg13_hv_nmos w=16u l=2u ng=2

.control
set num_threads=1
op
let s2_cm = (v(s2p) + v(s2n)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let vctl_v = v(vctl)
echo "s2_cm = $&s2_cm"
echo "out_cm = $&out_cm"
echo "vctl = $&vctl_v"

ac dec 40 100k 1g
let gain = vdb(lp, ln) - vdb(s2p, s2n)
meas ac gain_db find gain at=1meg
let edge = gain_db - 3
meas ac bw when gain=edge fall=1
let stage3_gain = 10^(gain_db / 20)
let stage3_bw_mhz = bw / 1e6
echo "stage3_gain = $&stage3_gain"
echo "stage3_bw_mhz = $&stage3_bw_mhz"
.endc

.end
