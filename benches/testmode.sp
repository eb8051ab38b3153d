* testmode: normal-mode gain, then the tester reads the four taps at two tin levels

.include ../spice/hogback.spice
.include harness.spice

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
.param tin_lo={vdd/2-0.25} tin_hi={vdd/2+0.25}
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
+ 0 0  14.4500u 0  14.4520u {vddd}  26.9500u {vddd}  26.9520u 0  39.4500u 0
+ 39.4520u {vddd}
+ )
vsel1 dsel1 0 pwl(
+ 0 0  26.9500u 0  26.9520u {vddd}
+ )
vtin dtin 0 pwl(
+ 0 {tin_lo}  8.2000u {tin_lo}  8.2100u {tin_hi}  14.2000u {tin_hi}  14.2100u {tin_lo}  20.7000u {tin_lo}
+ 20.7100u {tin_hi}  26.7000u {tin_hi}  26.7100u {tin_lo}  33.2000u {tin_lo}  33.2100u {tin_hi}  39.2000u {tin_hi}
+ 39.2100u {tin_lo}  45.7000u {tin_lo}  45.7100u {tin_hi}  51.7000u {tin_hi}  51.7100u {tin_lo}
+ )
vclk dclk 0 pwl(
+ 0 0  2.1000u 0  2.1020u {vddd}  2.1250u {vddd}  2.1270u 0  2.1500u 0
+ 2.1520u {vddd}  2.1750u {vddd}  2.1770u 0  2.2000u 0  2.2020u {vddd}  2.2250u {vddd}
+ 2.2270u 0  2.2500u 0  2.2520u {vddd}  2.2750u {vddd}  2.2770u 0  2.3000u 0
+ 2.3020u {vddd}  2.3250u {vddd}  2.3270u 0  2.3500u 0  2.3520u {vddd}  2.3750u {vddd}
+ 2.3770u 0  2.4000u 0  2.4020u {vddd}  2.4250u {vddd}  2.4270u 0  2.4500u 0
+ 2.4520u {vddd}  2.4750u {vddd}  2.4770u 0  14.6000u 0  14.6020u {vddd}  14.6250u {vddd}
+ 14.6270u 0  14.6500u 0  14.6520u {vddd}  14.6750u {vddd}  14.6770u 0  14.7000u 0
+ 14.7020u {vddd}  14.7250u {vddd}  14.7270u 0  14.7500u 0  14.7520u {vddd}  14.7750u {vddd}
+ 14.7770u 0  14.8000u 0  14.8020u {vddd}  14.8250u {vddd}  14.8270u 0  14.8500u 0
+ 14.8520u {vddd}  14.8750u {vddd}  14.8770u 0  14.9000u 0  14.9020u {vddd}  14.9250u {vddd}
+ 14.9270u 0  14.9500u 0  14.9520u {vddd}  14.9750u {vddd}  14.9770u 0  27.1000u 0
+ 27.1020u {vddd}  27.1250u {vddd}  27.1270u 0  27.1500u 0  27.1520u {vddd}  27.1750u {vddd}
+ 27.1770u 0  27.2000u 0  27.2020u {vddd}  27.2250u {vddd}  27.2270u 0  27.2500u 0
+ 27.2520u {vddd}  27.2750u {vddd}  27.2770u 0  27.3000u 0  27.3020u {vddd}  27.3250u {vddd}
+ 27.3270u 0  27.3500u 0  27.3520u {vddd}  27.3750u {vddd}  27.3770u 0  27.4000u 0
+ 27.4020u {vddd}  27.4250u {vddd}  27.4270u 0  27.4500u 0  27.4520u {vddd}  27.4750u {vddd}
+ 27.4770u 0  39.6000u 0  39.6020u {vddd}  39.6250u {vddd}  39.6270u 0  39.6500u 0
+ 39.6520u {vddd}  39.6750u {vddd}  39.6770u 0  39.7000u 0  39.7020u {vddd}  39.7250u {vddd}
+ 39.7270u 0  39.7500u 0  39.7520u {vddd}  39.7750u {vddd}  39.7770u 0  39.8000u 0
+ 39.8020u {vddd}  39.8250u {vddd}  39.8270u 0  39.8500u 0  39.8520u {vddd}  39.8750u {vddd}
+ 39.8770u 0  39.9000u 0  39.9020u {vddd}  39.9250u {vddd}  39.9270u 0  39.9500u 0
+ 39.9520u {vddd}  39.9750u {vddd}  39.9770u 0
+ )

.control
set num_threads=1
ac lin 1 100k 100k
let normal_gain_db = db(v(lp) - v(ln))
echo "normal_gain_db = $&normal_gain_db"
option method=gear reltol=1e-4 gmin=1e-10 abstol=1e-10 chgtol=1e-14
tran 2n 52.0000u 0 100n
let bus = v(busp) - v(busn)
meas tran bus0lo find bus at=8.1800u
meas tran tin0lo find v(dtin) at=8.1800u
echo "tap_reading tap=0 tin=$&tin0lo bus=$&bus0lo"
meas tran bus0hi find bus at=14.1800u
meas tran tin0hi find v(dtin) at=14.1800u
echo "tap_reading tap=0 tin=$&tin0hi bus=$&bus0hi"
meas tran bus1lo find bus at=20.6800u
meas tran tin1lo find v(dtin) at=20.6800u
echo "tap_reading tap=1 tin=$&tin1lo bus=$&bus1lo"
meas tran bus1hi find bus at=26.6800u
meas tran tin1hi find v(dtin) at=26.6800u
echo "tap_reading tap=1 tin=$&tin1hi bus=$&bus1hi"
meas tran bus2lo find bus at=33.1800u
meas tran tin2lo find v(dtin) at=33.1800u
echo "tap_reading tap=2 tin=$&tin2lo bus=$&bus2lo"
meas tran bus2hi find bus at=39.1800u
meas tran tin2hi find v(dtin) at=39.1800u
echo "tap_reading tap=2 tin=$&tin2hi bus=$&bus2hi"
meas tran bus3lo find bus at=45.6800u
meas tran tin3lo find v(dtin) at=45.6800u
echo "tap_reading tap=3 tin=$&tin3lo bus=$&bus3lo"
meas tran bus3hi find bus at=51.6800u
meas tran tin3hi find v(dtin) at=51.6800u
echo "tap_reading tap=3 tin=$&tin3hi bus=$&bus3hi"
linearize v(vdd) v(xdut.en_norm) v(xdut.en_test)
let both = (v(xdut.en_norm) gt v(vdd)/2) * (v(xdut.en_test) gt v(vdd)/2)
let enable_overlap_ns = mean(both) * length(both) * 2
echo "enable_overlap_ns = $&enable_overlap_ns"
.endc

.end
