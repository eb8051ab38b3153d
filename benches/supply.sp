* supply: average vdd current in normal mode, reference excluded

.include ../spice/hogback.spice
.include harness.spice

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}
iref  vref iref 50u

vcm   cm   0 {vdd/2}
rsp   cm   inp 100 noisy=0
rsn   cm   inn 100 noisy=0

xdut  vdd vddd 0 inp inn outp outn iref tin busp busn tclk trst_n tmode tsel1 tsel0 hogback
xload vdd 0 outp outn lp ln hb_quad
xpins 0 tclk trst_n tmode tsel1 tsel0 hb_pins_normal
rtin  tin cm 1k
cbp   busp 0 100p
cbn   busn 0 100p

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10n 3u
meas tran idd avg i(vdd) from=2u to=3u
meas tran iddd avg i(vddd) from=2u to=3u
let idd_ma = -idd * 1e3
let iddd_ua = -iddd * 1e6
echo "idd_ma = $&idd_ma"
echo "iddd_ua = $&iddd_ua"
.endc

.end
