* levelshift_delay: hb_levelshift from in to the gates of hb_inswitch

.include ../build/netlist/hb_inswitch.inc
.include ../build/netlist/hb_supplyok.inc

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vcm   cm   0 {vdd/2}

* a test-logic output, 0.2 ns edges
vin   in   0 pwl(0 0 10n 0 10.2n {vddd} 110n {vddd} 110.2n 0)

xsupok vdd vddd 0 vddd_ok                    hb_supplyok
xdut   vdd vddd 0 in en enb vddd_ok          hb_levelshift
xsw    vdd 0 cm cm cm cm en enb              hb_inswitch

.control
set num_threads=1
tran 0.05n 210n 0 0.1n
let half_in  = v(vddd)[0] / 2
let half_out = v(vdd)[0] / 2
meas tran in_rise   when v(in)=$&half_in rise=1
meas tran in_fall   when v(in)=$&half_in fall=1
meas tran en_rise   when v(en)=$&half_out rise=1
meas tran enb_fall  when v(enb)=$&half_out fall=1
meas tran en_fall   when v(en)=$&half_out fall=1
meas tran enb_rise  when v(enb)=$&half_out rise=1
let en_rise_ns  = (en_rise - in_rise) * 1e9
let enb_fall_ns = (enb_fall - in_rise) * 1e9
let en_fall_ns  = (en_fall - in_fall) * 1e9
let enb_rise_ns = (enb_rise - in_fall) * 1e9
let delay_ns = max(max(en_rise_ns, enb_fall_ns), max(en_fall_ns, enb_rise_ns))
echo "en_rise_ns = $&en_rise_ns"
echo "enb_fall_ns = $&enb_fall_ns"
echo "en_fall_ns = $&en_fall_ns"
echo "enb_rise_ns = $&enb_rise_ns"
echo "delay_ns = $&delay_ns"
.endc

.end
