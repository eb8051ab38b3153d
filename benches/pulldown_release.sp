* pulldown_release: trst_n let go at vddd and pulled below 0.2 V by hb_pulldown

.include ../build/netlist/hb_testctrl.spice

.param wire_c=20f

vddd  vddd 0 {vddd}

* The tester drives trst_n high through 50 ohm and lets go after 1 ns.
vdrive drive 0 {vddd}
vlet   let   0 pwl(0 1 1n 1 1.01n 0)
stester drive trst_n let 0 tester
.model tester sw vt=0.5 vh=0.1 ron=50 roff=1e12

* The pin drives the routed logic's reset input and 20 fF of route from
* the macro pin to the logic and the pull-down.
xdut  trst_n 0 hb_pulldown
xctl  vddd 0 in_norm in_test 0 0 trst_n tap_en0 tap_en1 tap_en2 tap_en3 0 0 hb_testctrl
cwire trst_n 0 {wire_c}

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.02n 200n 0 0.1n
meas tran released when v(trst_n) = 0.2 fall=1
let release_ns = (released - 1n) * 1e9
echo "release_ns = $&release_ns"
.endc

.end
