* hb_levelshift_on.sp : forced-on level shifter flip, delay, margin, rest state
* -----------------------------------------------------------------------------

.include ../../build/netlist/hb_levelshift_on.inc

* -----------------------------------------------------------------------------
* Corner
* -----------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib   cap_typ
.param vdd_v  = 3.3
.param vddd_v = 1.2
.temp  27

* -----------------------------------------------------------------------------
* Sequence
* -----------------------------------------------------------------------------
* vdd ramps with vddd absent and vddd_ok low, then vddd and vddd_ok arrive, in
* toggles, and vddd_ok drops again while in is low.
vdd1  vdd1 0 pwl(0 0 0.1u 0 1.1u {vdd_v})
vddd1 vddd1 0 pwl(0 0 3u 0 3.5u {vddd_v})
vok1  ok1  0 pwl(0 0 4u 0 4.001u {vdd_v} 8u {vdd_v} 8.001u 0)
vin1  in1  0 pwl(0 0 5u 0 5.001u {vddd_v} 6u {vddd_v} 6.001u 0)
x1    vdd1 vddd1 0 in1 out outb ok1 hb_levelshift_on
cout  out  0 1p
coutb outb 0 1p

* -----------------------------------------------------------------------------
* Margin
* -----------------------------------------------------------------------------
* The contested latch node is held at vdd/2 and the other at 0 V, so that its
* cross-coupled PMOS is fully on. The margin is the pull-down current over the
* pull-up current, for either input level.
vdd2  vdd2 0 {vdd_v}
vddd2 vddd2 0 {vddd_v}
vhi2  hi2  0 {vddd_v}
vlo2  lo2  0 0
x2    vdd2 vddd2 0 hi2 o2 ob2 vdd2 hb_levelshift_on
vx2   x2.x  0 {vdd_v/2}
vxb2  x2.xb 0 0
x3    vdd2 vddd2 0 lo2 o3 ob3 vdd2 hb_levelshift_on
vx3   x3.x  0 0
vxb3  x3.xb 0 {vdd_v/2}

.control
set num_threads=1
option method=gear

op
let margin_x  = abs(@n.x2.xm7.nsg13_hv_nmos[ids] / @n.x2.xm6.nsg13_hv_pmos[ids])
let margin_xb = abs(@n.x3.xm11.nsg13_hv_nmos[ids] / @n.x3.xm10.nsg13_hv_pmos[ids])
let margin    = min(margin_x, margin_xb)
print margin_x margin_xb margin

tran 1n 9u 0 5n
let vdd_end  = v(vdd1)[length(v(vdd1)) - 1]
let half     = vdd_end / 2
let half_in  = v(vddd1)[length(v(vddd1)) - 1] / 2
meas tran ramp_outb_max_v max v(outb) from=0 to=4u
meas tran ramp_out_v find v(out) at=2.9u
meas tran t_in_rise  when v(in1)=$&half_in rise=1
meas tran t_in_fall  when v(in1)=$&half_in fall=1
meas tran t_out_rise when v(out)=$&half rise=1 from=4.5u
meas tran t_out_fall when v(out)=$&half fall=1 from=4.5u
meas tran out_hi  find v(out)  at=5.9u
meas tran outb_lo find v(outb) at=5.9u
meas tran out_lo  find v(out)  at=6.9u
meas tran outb_hi find v(outb) at=6.9u
meas tran out_f   find v(out)  at=8.9u
meas tran outb_f  find v(outb) at=8.9u
meas tran idd_hi  avg i(vdd1)  from=5.5u to=5.9u
meas tran idd_lo  avg i(vdd1)  from=6.5u to=6.9u
meas tran iddd_hi avg i(vddd1) from=5.5u to=5.9u
meas tran iddd_lo avg i(vddd1) from=6.5u to=6.9u

let lo = 0.1 * vdd_end
let hi = 0.9 * vdd_end
let flips  = (out_hi gt hi) * (outb_lo lt lo) * (out_lo lt lo) * (outb_hi gt hi)
let forced = (out_f gt hi) * (outb_f lt lo) * (ramp_outb_max_v lt lo) * (ramp_out_v gt hi)
let delay_rise_ns = (t_out_rise - t_in_rise) * 1e9
let delay_fall_ns = (t_out_fall - t_in_fall) * 1e9
let i_static_na = max(max(abs(idd_hi), abs(idd_lo)), max(abs(iddd_hi), abs(iddd_lo))) * 1e9
print flips delay_rise_ns delay_fall_ns forced i_static_na
.endc

.end
