* hb_inswitch.sp : input switch on-resistance and capacitance
* -----------------------------------------------------------------------------

.include ../../build/netlist/hb_inswitch.inc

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
vdd   vdd  0 {vdd_v}
von   on   0 {vdd_v}
voff  off  0 0

* on, 1 mV across each side at vdd/2
vap1  ap1  0 {vdd_v/2 + 0.5m}
vbp1  bp1  0 {vdd_v/2 - 0.5m}
van1  an1  0 {vdd_v/2 + 0.5m}
vbn1  bn1  0 {vdd_v/2 - 0.5m}
x1    vdd 0 ap1 an1 bp1 bn1 on off hb_inswitch

* off, ac drive at ap and at bn
vap2  ap2  0 {vdd_v/2} ac 1
vbp2  bp2  0 {vdd_v/2}
van2  an2  0 {vdd_v/2}
vbn2  bn2  0 {vdd_v/2} ac 1
x2    vdd 0 ap2 an2 bp2 bn2 off on hb_inswitch

* on, ac drive at ap with bp open
vap3  ap3  0 {vdd_v/2} ac 1
van3  an3  0 {vdd_v/2}
x3    vdd 0 ap3 an3 bp3 bn3 on off hb_inswitch

.control
set num_threads=1

op
let ron_p_ohm = 1m / abs(i(vap1))
let ron_n_ohm = 1m / abs(i(van1))
let ron_ohm   = max(ron_p_ohm, ron_n_ohm)
print ron_p_ohm ron_n_ohm ron_ohm

ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let coff_a_ff = abs(imag(i(vap2))) / w * 1e15
let coff_b_ff = abs(imag(i(vbn2))) / w * 1e15
let con_ff    = abs(imag(i(vap3))) / w * 1e15
print coff_a_ff coff_b_ff con_ff
.endc

.end
