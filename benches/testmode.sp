* testmode: normal-mode gain, then the tester reads the four taps at two tin levels

.include ../spice/hogback.spice
.include harness.spice

.param tin_lo={vdd/2-0.25} tin_hi={vdd/2+0.25}

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}
iref  vref iref 50u

vcm   cm   0 {vdd/2}
vsp   sp   cm dc 0 ac 0.5
vsn   sn   cm dc 0 ac 0.5 180
rsp   sp   inp 100 noisy=0
rsn   sn   inn 100 noisy=0

xdut  vdd vddd 0 inp inn outp outn iref tin busp busn tclk trst_n tmode tsel1 tsel0 hogback
xload vdd 0 outp outn lp ln hb_quad
cbp   busp 0 100p
cbn   busn 0 100p

* tester pins through 50 ohm, clock running only while a setting is clocked in
rclk  tclk  dclk  50
rrst  trst_n drst 50
rmode tmode dmode 50
rsel1 tsel1 dsel1 50
rsel0 tsel0 dsel0 50
rtin  tin   dtin  50
vrst  drst  0 pwl(0 0 1u 0 1.002u {vddd})
vmode dmode 0 pwl(
+ 0 0  1.9500u 0  1.9520u {vddd}
+ )
vsel0 dsel0 0 pwl(
+ 0 0  19.9500u 0  19.9520u {vddd}  37.9500u {vddd}  37.9520u 0  55.9500u 0
+ 55.9520u {vddd}
+ )
vsel1 dsel1 0 pwl(
+ 0 0  37.9500u 0  37.9520u {vddd}
+ )
vtin dtin 0 pwl(
+ 0 {tin_lo}  11.0000u {tin_lo}  11.0100u {tin_hi}  19.5000u {tin_hi}  19.5100u {tin_lo}  29.0000u {tin_lo}
+ 29.0100u {tin_hi}  37.5000u {tin_hi}  37.5100u {tin_lo}  47.0000u {tin_lo}  47.0100u {tin_hi}  55.5000u {tin_hi}
+ 55.5100u {tin_lo}  65.0000u {tin_lo}  65.0100u {tin_hi}  73.5000u {tin_hi}  73.5100u {tin_lo}
+ )
vclk dclk 0 pwl(
+ 0 0  2.1000u 0  2.1020u {vddd}  2.1250u {vddd}  2.1270u 0  2.1500u 0
+ 2.1520u {vddd}  2.1750u {vddd}  2.1770u 0  2.2000u 0  2.2020u {vddd}  2.2250u {vddd}
+ 2.2270u 0  2.2500u 0  2.2520u {vddd}  2.2750u {vddd}  2.2770u 0  2.3000u 0
+ 2.3020u {vddd}  2.3250u {vddd}  2.3270u 0  2.3500u 0  2.3520u {vddd}  2.3750u {vddd}
+ 2.3770u 0  2.4000u 0  2.4020u {vddd}  2.4250u {vddd}  2.4270u 0  2.4500u 0
+ 2.4520u {vddd}  2.4750u {vddd}  2.4770u 0  20.1000u 0  20.1020u {vddd}  20.1250u {vddd}
+ 20.1270u 0  20.1500u 0  20.1520u {vddd}  20.1750u {vddd}  20.1770u 0  20.2000u 0
+ 20.2020u {vddd}  20.2250u {vddd}  20.2270u 0  20.2500u 0  20.2520u {vddd}  20.2750u {vddd}
+ 20.2770u 0  20.3000u 0  20.3020u {vddd}  20.3250u {vddd}  20.3270u 0  20.3500u 0
+ 20.3520u {vddd}  20.3750u {vddd}  20.3770u 0  20.4000u 0  20.4020u {vddd}  20.4250u {vddd}
+ 20.4270u 0  20.4500u 0  20.4520u {vddd}  20.4750u {vddd}  20.4770u 0  38.1000u 0
+ 38.1020u {vddd}  38.1250u {vddd}  38.1270u 0  38.1500u 0  38.1520u {vddd}  38.1750u {vddd}
+ 38.1770u 0  38.2000u 0  38.2020u {vddd}  38.2250u {vddd}  38.2270u 0  38.2500u 0
+ 38.2520u {vddd}  38.2750u {vddd}  38.2770u 0  38.3000u 0  38.3020u {vddd}  38.3250u {vddd}
+ 38.3270u 0  38.3500u 0  38.3520u {vddd}  38.3750u {vddd}  38.3770u 0  38.4000u 0
+ 38.4020u {vddd}  38.4250u {vddd}  38.4270u 0  38.4500u 0  38.4520u {vddd}  38.4750u {vddd}
+ 38.4770u 0  56.1000u 0  56.1020u {vddd}  56.1250u {vddd}  56.1270u 0  56.1500u 0
+ 56.1520u {vddd}  56.1750u {vddd}  56.1770u 0  56.2000u 0  56.2020u {vddd}  56.2250u {vddd}
+ 56.2270u 0  56.2500u 0  56.2520u {vddd}  56.2750u {vddd}  56.2770u 0  56.3000u 0
+ 56.3020u {vddd}  56.3250u {vddd}  56.3270u 0  56.3500u 0  56.3520u {vddd}  56.3750u {vddd}
+ 56.3770u 0  56.4000u 0  56.4020u {vddd}  56.4250u {vddd}  56.4270u 0  56.4500u 0
+ 56.4520u {vddd}  56.4750u {vddd}  56.4770u 0
+ )

.control
set num_threads=1
ac lin 1 100k 100k
let normal_gain_db = db(v(lp) - v(ln))
echo "normal_gain_db = $&normal_gain_db"
option method=gear reltol=1e-4
tran 2n 74.0000u 0 20n
meas tran bus0lo find v(busp,busn) at=10.9800u
meas tran tin0lo find v(dtin) at=10.9800u
echo "tap_reading tap=0 tin=$&tin0lo bus=$&bus0lo"
meas tran bus0hi find v(busp,busn) at=19.4800u
meas tran tin0hi find v(dtin) at=19.4800u
echo "tap_reading tap=0 tin=$&tin0hi bus=$&bus0hi"
meas tran bus1lo find v(busp,busn) at=28.9800u
meas tran tin1lo find v(dtin) at=28.9800u
echo "tap_reading tap=1 tin=$&tin1lo bus=$&bus1lo"
meas tran bus1hi find v(busp,busn) at=37.4800u
meas tran tin1hi find v(dtin) at=37.4800u
echo "tap_reading tap=1 tin=$&tin1hi bus=$&bus1hi"
meas tran bus2lo find v(busp,busn) at=46.9800u
meas tran tin2lo find v(dtin) at=46.9800u
echo "tap_reading tap=2 tin=$&tin2lo bus=$&bus2lo"
meas tran bus2hi find v(busp,busn) at=55.4800u
meas tran tin2hi find v(dtin) at=55.4800u
echo "tap_reading tap=2 tin=$&tin2hi bus=$&bus2hi"
meas tran bus3lo find v(busp,busn) at=64.9800u
meas tran tin3lo find v(dtin) at=64.9800u
echo "tap_reading tap=3 tin=$&tin3lo bus=$&bus3lo"
meas tran bus3hi find v(busp,busn) at=73.4800u
meas tran tin3hi find v(dtin) at=73.4800u
echo "tap_reading tap=3 tin=$&tin3hi bus=$&bus3hi"
linearize v(vdd) v(xdut.en_norm) v(xdut.en_test)
let both = (v(xdut.en_norm) gt v(vdd)/2) * (v(xdut.en_test) gt v(vdd)/2)
let enable_overlap_ns = sum(both) * 2
echo "enable_overlap_ns = $&enable_overlap_ns"
.endc

.end
