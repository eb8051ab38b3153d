* hb_pulldown.sp : trst_n pull-down resistance and current
* -----------------------------------------------------------------------------

.include ../../build/netlist/hb_pulldown.inc

* -----------------------------------------------------------------------------
* Corner
* -----------------------------------------------------------------------------
.lib cornerRES.lib   res_typ
.temp  27

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* tester drive at 1.32 V, and an open pin with 10 nA of input leakage
vpad  pad  0 1.32
x1    pad  0 hb_pulldown
ileak 0 open 10n
x2    open 0 hb_pulldown

.control
set num_threads=1
op
let i_ua    = abs(i(vpad)) * 1e6
let r_kohm  = 1.32 / abs(i(vpad)) / 1e3
let open_mv = v(open) * 1e3
print i_ua r_kohm open_mv
.endc

.end
