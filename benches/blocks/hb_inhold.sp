* hb_inhold.sp : input hold level, resistance, current and noise
* -----------------------------------------------------------------------------

.include ../../build/netlist/hb_inhold.inc

* -----------------------------------------------------------------------------
* Corner
* -----------------------------------------------------------------------------
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.param vdd_v  = 3.3
.temp  27

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* floating inputs, the level that a break cycle relaxes to
vdd1  vdd1 0 {vdd_v}
x1    vdd1 0 ap1 an1 hb_inhold

* driven at vdd/2 with 1 mV differential, for the differential resistance
vdd2  vdd2 0 {vdd_v}
vap2  ap2  0 {vdd_v/2 + 0.5m}
van2  an2  0 {vdd_v/2 - 0.5m}
x2    vdd2 0 ap2 an2 hb_inhold

* behind the 100 ohm source and a 40 ohm switch, for gain loss and noise
vdd3  vdd3 0 {vdd_v}
vcm3  cm3  0 {vdd_v/2}
vsp3  sp3  cm3 dc 0 ac 0.5
vsn3  sn3  cm3 dc 0 ac 0.5 180
rsp3  sp3  ap3 140 noisy=0
rsn3  sn3  an3 140 noisy=0
x3    vdd3 0 ap3 an3 hb_inhold

.control
set num_threads=1

op
let rest_error_mv = (v(ap1) - v(vdd1) / 2) * 1e3
let i_ua = abs(i(vdd1)) * 1e6
let r_diff_kohm = 1m / abs(i(vap2)) / 1e3
print rest_error_mv i_ua r_diff_kohm

ac lin 1 1meg 1meg
let gain_loss_db = db(v(ap3) - v(an3))
print gain_loss_db

noise v(ap3, an3) vsp3 lin 1 1meg 1meg
print onoise_spectrum
.endc

.end
