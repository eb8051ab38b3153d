* hb_tap.sp : test-bus tap resistance, capacitance and settling
* -----------------------------------------------------------------------------

.include ../../build/netlist/hb_tap.inc

* -----------------------------------------------------------------------------
* Corner
* -----------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib   cap_typ
.param vdd_v  = 3.3
.temp  27

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
.param vlo = 1.4 vhi = 2.6

vdd   vdd  0 {vdd_v}
von   on   0 {vdd_v}
voff  off  0 0

* on, 1 mV across each side, both levels on both sides
vap1  ap1  0 {vlo + 0.5m}
vbp1  bp1  0 {vlo - 0.5m}
van1  an1  0 {vhi + 0.5m}
vbn1  bn1  0 {vhi - 0.5m}
x1    vdd 0 ap1 an1 bp1 bn1 on off hb_tap
vap2  ap2  0 {vhi + 0.5m}
vbp2  bp2  0 {vhi - 0.5m}
van2  an2  0 {vlo + 0.5m}
vbn2  bn2  0 {vlo - 0.5m}
x2    vdd 0 ap2 an2 bp2 bn2 on off hb_tap

* off, ac drive at ap and an, bus held at the other level
vap3  ap3  0 {vlo} ac 1
vbp3  bp3  0 {vhi}
van3  an3  0 {vhi} ac 1
vbn3  bn3  0 {vlo}
x3    vdd 0 ap3 an3 bp3 bn3 off on hb_tap

* settling of the 100 pF bus lines from the other level
ven4  en4  0 pwl(0 0 10n 0 11n {vdd_v})
venb4 enb4 0 pwl(0 {vdd_v} 10n {vdd_v} 11n 0)
vap4  ap4  0 {vlo}
van4  an4  0 {vhi}
x4    vdd 0 ap4 an4 busp busn en4 enb4 hb_tap
cbp   busp 0 100p
cbn   busn 0 100p
.ic v(busp)={vhi} v(busn)={vlo}

.control
set num_threads=1

op
let ron_1v4_ohm = max(1m / abs(i(vap1)), 1m / abs(i(van2)))
let ron_2v6_ohm = max(1m / abs(i(van1)), 1m / abs(i(vap2)))
print ron_1v4_ohm ron_2v6_ohm

ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let coff_1v4_ff = abs(imag(i(vap3))) / w * 1e15
let coff_2v6_ff = abs(imag(i(van3))) / w * 1e15
let coff_ff = max(coff_1v4_ff, coff_2v6_ff)
print coff_1v4_ff coff_2v6_ff coff_ff

tran 5n 12u
meas tran t_lo when v(busp) = 1.401 fall=1
meas tran t_hi when v(busn) = 2.599 rise=1
let settle_us = (max(t_lo, t_hi) - 10n) * 1e6
let err_lo_mv = abs(v(busp)[length(v(busp)) - 1] - 1.4) * 1e3
let err_hi_mv = abs(v(busn)[length(v(busn)) - 1] - 2.6) * 1e3
let passes = (err_lo_mv lt 1) * (err_hi_mv lt 1)
print settle_us err_lo_mv err_hi_mv passes
.endc

.end
