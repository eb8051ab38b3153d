* supplyok_drop: vddd_ok after vddd collapses, loaded by the six shifters

.include ../build/netlist/hb_levelshift.inc
.include ../build/netlist/hb_levelshift_on.inc

* vddd falls over 1 us, as it rises in the powerup bench
vdd   vdd  0 {vdd}
vddd  vddd 0 pwl(0 {vddd} 100n {vddd} 1.1u 0)

* normal mode: in_norm follows vddd, every other enable is low
xdut  vdd vddd 0 vddd_ok                            hb_supplyok
xlsn  vdd vddd 0 vddd en_norm enb_norm vddd_ok      hb_levelshift_on
xlst  vdd vddd 0 0 en_test enb_test vddd_ok         hb_levelshift
xls0  vdd vddd 0 0 en_tap0 enb_tap0 vddd_ok         hb_levelshift
xls1  vdd vddd 0 0 en_tap1 enb_tap1 vddd_ok         hb_levelshift
xls2  vdd vddd 0 0 en_tap2 enb_tap2 vddd_ok         hb_levelshift
xls3  vdd vddd 0 0 en_tap3 enb_tap3 vddd_ok         hb_levelshift

.control
set num_threads=1
tran 1n 2u 0 5n
let half = v(vdd)[0] / 2
meas tran ok_fall when v(vddd_ok)=$&half fall=1
meas tran vddd_at_drop find v(vddd) when v(vddd_ok)=$&half fall=1
let drop_ns = (ok_fall - 100n) * 1e9
echo "drop_ns = $&drop_ns"
echo "vddd_at_drop = $&vddd_at_drop"
.endc

.end
