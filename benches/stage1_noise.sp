* stage1_noise: input-referred noise of hb_stage1 at 1 MHz, loaded by hb_stage2

.include ../build/netlist/hb_bias.inc
.include ../build/netlist/hb_stage2.inc

vdd   vdd  0 {vdd}
vref  vref 0 {vdd}
iref  vref iref 50u

vcm   cm   0 {vdd/2}
vsp   sp   cm dc 0 ac 1
rsp   sp   inp 100 noisy=0
rsn   cm   inn 100 noisy=0

xbias vdd 0 iref ib1 ib2 ib3 ibcm ibf bgo bgo hb_bias
xdut  vdd 0 inp inn s1p s1n ib1 hb_stage1
xload vdd 0 s1p s1n s2p s2n ib2 ibf hb_stage2

* mirror inputs of stage 3 and the common-mode amplifier
xm3   ib3  ib3  0 0 sg13_hv_nmos w=6u l=1u ng=1
xmcm  ibcm ibcm 0 0 sg13_hv_nmos w=16u l=2u ng=8

.control
set num_threads=1
noise v(s1p, s1n) vsp lin 1 1meg 1meg
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
let gain = onoise_spectrum / inoise_spectrum
echo "gain = $&gain"
.endc

.end
