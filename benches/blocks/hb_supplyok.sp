* hb_supplyok.sp : vddd detector threshold, current and power-up glitch
* -----------------------------------------------------------------------------

.include ../../build/netlist/hb_supplyok.inc

* -----------------------------------------------------------------------------
* Corner
* -----------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib   cap_typ
.param vdd_v  = 3.3
.param vddd_v = 1.2
.temp  27

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* threshold, from a dc sweep of vddd
vdd1  vdd1 0 {vdd_v}
vddd1 vddd1 0 0
x1    vdd1 vddd1 0 ok1 hb_supplyok

* vdd ramps in 100 ns, 1 us and 10 us with vddd at 0 V
vdd2  vdd2 0 pwl(0 0 1u 0 1.1u {vdd_v})
x2    vdd2 0 0 ok2 hb_supplyok
vdd3  vdd3 0 pwl(0 0 1u 0 2u {vdd_v})
x3    vdd3 0 0 ok3 hb_supplyok
vdd4  vdd4 0 pwl(0 0 1u 0 11u {vdd_v})
x4    vdd4 0 0 ok4 hb_supplyok

* vddd present, then removed
vdd5  vdd5 0 {vdd_v}
vddd5 vddd5 0 pwl(0 {vddd_v} 15u {vddd_v} 15.1u 0)
x5    vdd5 vddd5 0 ok5 hb_supplyok

* each output carries six shifter enables
cok1  ok1 0 60f
cok2  ok2 0 60f
cok3  ok3 0 60f
cok4  ok4 0 60f
cok5  ok5 0 60f

.control
set num_threads=1
option method=gear

dc vddd1 0 1.4 1m
let half = v(vdd1)[0] / 2
meas dc threshold_v when v(ok1)=$&half rise=1
print threshold_v

tran 5n 20u 0 20n
let half = v(vdd5)[0] / 2
meas tran glitch_100n_v max v(ok2)
meas tran glitch_1u_v   max v(ok3)
meas tran glitch_10u_v  max v(ok4)
meas tran i_on   avg i(vdd5) from=10u to=14u
meas tran i_off  avg i(vdd5) from=19u to=20u
meas tran t_drop when v(ok5)=$&half fall=1
meas tran ok_on  find v(ok5) at=14u
let glitch_v = max(max(glitch_100n_v, glitch_1u_v), glitch_10u_v)
let i_ua = max(abs(i_on), abs(i_off)) * 1e6
let i_off_ua = abs(i_off) * 1e6
let ok_up = ok_on / v(vdd5)[0]
let drop_ns = (t_drop - 15u) * 1e9
print glitch_v i_ua i_off_ua ok_up drop_ns
.endc

.end
