* bias_startup: settling of ib1 and ibf after a vdd and iref ramp

.include ../build/netlist/hb_stage2.inc

.param t_ramp=1u

* supplies ramped from zero, the transient starts from zero (uic)
vdd   vdd  0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vref  vref 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
iref  vref iref dc 50u pwl(0 0 {t_ramp} 50u)

xbias vdd 0 iref ib1_out ib2 ib3 ibcm ibf_out bg bg hb_bias

* current sense
vib1  ib1_out ib1 0
vibf  ibf_out ibf 0

* stage 1's tail diode, stage 2, and the mirror inputs of stage 3 and the
* common-mode amplifier
xm4   ib1  ib1  0 0 sg13_hv_nmos w=16u l=2u ng=2
vin   in   0 {vdd/2}
xs2   vdd 0 in in s2p s2n ib2 ibf hb_stage2
xm3   ib3  ib3  0 0 sg13_hv_nmos w=6u l=1u ng=1
xmcm  ibcm ibcm 0 0 sg13_hv_nmos w=16u l=2u ng=8

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10n 40u 0 10n uic

* last time out of a 5% band about the value at the end
let ib1 = i(vib1)
let ibf = i(vibf)
let ib1_end = ib1[length(ib1) - 1]
let ibf_end = ibf[length(ibf) - 1]
let ib1_late = vecmax(time * (abs(ib1 - ib1_end) gt 0.05 * abs(ib1_end)))
let ibf_late = vecmax(time * (abs(ibf - ibf_end) gt 0.05 * abs(ibf_end)))
let settle = (ib1_late + ibf_late + abs(ib1_late - ibf_late)) / 2

* A dead core, or a bandgap held with both diodes off (where ibf still
* reads about half its value), settles trivially, so either counts as
* never settled. The diodes conduct when R4 carries about VT ln 8.
let ptat = v(xbias.bgb) - v(xbias.bgc)
let ptat_end = ptat[length(ptat) - 1]
let live = (ib1_end gt 10u) * (ptat_end gt 20m)
let settle_us = live * settle * 1e6 + (1 - live) * 1000
let ib1_ua = ib1_end * 1e6
let ibf_ua = ibf_end * 1e6
let ptat_mv = ptat_end * 1e3
echo "ib1_ua = $&ib1_ua"
echo "ibf_ua = $&ibf_ua"
echo "ptat_mv = $&ptat_mv"
let ib1_us = ib1_late * 1e6
let ibf_us = ibf_late * 1e6
echo "ib1_us = $&ib1_us"
echo "ibf_us = $&ibf_us"
echo "settle_us = $&settle_us"
.endc

.end
