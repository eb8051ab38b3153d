* hb_atten.sp : attenuator gain, rest levels, resistance and current
* -----------------------------------------------------------------------------

.include ../../build/netlist/hb_atten.inc

* -----------------------------------------------------------------------------
* Corner
* -----------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.param vdd_v  = 3.3
.temp  27

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* One copy per tin level, each with its own supply so that currents separate.
von   on   0 {vdd_v}
voff  off  0 0

* test mode, tin low, mid and high
vdd1  vdd1 0 {vdd_v}
vt1   t1   0 {vdd_v/2 - 0.25}
x1    vdd1 0 t1 p1 n1 on hb_atten
vdd2  vdd2 0 {vdd_v}
vt2   t2   0 {vdd_v/2}
x2    vdd2 0 t2 p2 n2 on hb_atten
vdd3  vdd3 0 {vdd_v}
vt3   t3   0 {vdd_v/2 + 0.25}
x3    vdd3 0 t3 p3 n3 on hb_atten

* normal mode, tin held at vdd/2 by the tester
vdd4  vdd4 0 {vdd_v}
vt4   t4   0 {vdd_v/2}
x4    vdd4 0 t4 p4 n4 off hb_atten

* Thevenin resistance, 1 A ac into each output of the mid copy
ip    0 p2 dc 0 ac 1
in    0 n2 dc 0 ac 1

.control
set num_threads=1

op
let k         = (v(p3) - v(p1)) / 0.5
let k_n       = (v(n3) - v(n1)) / 0.5
let offset_mv = (v(p2) - v(n2)) * 1e3
let rest_mv   = (v(p2) - v(vdd2) / 2) * 1e3
let i_ma      = max(max(abs(i(vdd1)), abs(i(vdd2))), abs(i(vdd3))) * 1e3
let i_tin_ua  = max(abs(i(vt1)), abs(i(vt3))) * 1e6
let i_off_ua  = (abs(i(vdd4)) + abs(i(vt4))) * 1e6
print k k_n offset_mv rest_mv i_ma i_tin_ua i_off_ua

ac lin 1 1k 1k
let rth_p_kohm = abs(v(p2)) / 1e3
let rth_n_kohm = abs(v(n2)) / 1e3
let leg_kohm   = rth_n_kohm * 40 / 19
print rth_p_kohm rth_n_kohm leg_kohm
.endc

.end
