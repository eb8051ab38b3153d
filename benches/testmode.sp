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

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------
* Pins are driven through 50 ohm. tclk runs at 10 MHz, and only in a short
* burst after each change of tmode or tsel. Each tap is read twice, once
* before and once after tin steps, and the two tin levels alternate from tap
* to tap. Tap 0 is read 9 us after each change, because the 100 pF bus
* settles there through the attenuator's 5 kohm. The other taps are read
* after 5 us, seven or more bus time constants at the slow corners.

.param tin_lo={vdd/2-0.25} tin_hi={vdd/2+0.25}
rclk  tclk   dclk  50
rrst  trst_n drst  50
rmode tmode  dmode 50
rsel1 tsel1  dsel1 50
rsel0 tsel0  dsel0 50
rtin  tin    dtin  50
* each logic pin carries the 10 pF of its tester channel and pad, so its
* edges reach the cells rounded by 0.5 ns as they do on a tester
cpclk tclk   0 10p
cprst trst_n 0 10p
cpmod tmode  0 10p
cpsl1 tsel1  0 10p
cpsl0 tsel0  0 10p
vrst  drst  0 pwl(0 0 0.5u 0 0.502u {vddd})
vmode dmode 0 pwl(0 0 0.6u 0 0.602u {vddd})
vclk dclk 0 pwl(
+ 0 0  0.8000u 0  0.8020u {vddd}  0.8500u {vddd}
+ 0.8520u 0  0.9000u 0  0.9020u {vddd}  0.9500u {vddd}
+ 0.9520u 0  1.0000u 0  1.0020u {vddd}  1.0500u {vddd}
+ 1.0520u 0  1.1000u 0  1.1020u {vddd}  1.1500u {vddd}
+ 1.1520u 0  1.2000u 0  1.2020u {vddd}  1.2500u {vddd}
+ 1.2520u 0  1.3000u 0  1.3020u {vddd}  1.3500u {vddd}
+ 1.3520u 0  19.5000u 0  19.5020u {vddd}  19.5500u {vddd}
+ 19.5520u 0  19.6000u 0  19.6020u {vddd}  19.6500u {vddd}
+ 19.6520u 0  19.7000u 0  19.7020u {vddd}  19.7500u {vddd}
+ 19.7520u 0  19.8000u 0  19.8020u {vddd}  19.8500u {vddd}
+ 19.8520u 0  30.0000u 0  30.0020u {vddd}  30.0500u {vddd}
+ 30.0520u 0  30.1000u 0  30.1020u {vddd}  30.1500u {vddd}
+ 30.1520u 0  30.2000u 0  30.2020u {vddd}  30.2500u {vddd}
+ 30.2520u 0  30.3000u 0  30.3020u {vddd}  30.3500u {vddd}
+ 30.3520u 0  40.5000u 0  40.5020u {vddd}  40.5500u {vddd}
+ 40.5520u 0  40.6000u 0  40.6020u {vddd}  40.6500u {vddd}
+ 40.6520u 0  40.7000u 0  40.7020u {vddd}  40.7500u {vddd}
+ 40.7520u 0  40.8000u 0  40.8020u {vddd}  40.8500u {vddd}
+ 40.8520u 0
+ )
vtin dtin 0 pwl(
+ 0 {tin_lo}  10.3200u {tin_lo}  10.3300u {tin_hi}  24.8200u {tin_hi}
+ 24.8300u {tin_lo}  35.3200u {tin_lo}  35.3300u {tin_hi}  45.8200u {tin_hi}
+ 45.8300u {tin_lo}
+ )
vsel0 dsel0 0 pwl(
+ 0 0  19.4000u 0  19.4020u {vddd}  29.9000u {vddd}
+ 29.9020u 0  40.4000u 0  40.4020u {vddd}
+ )
vsel1 dsel1 0 pwl(
+ 0 0  29.9000u 0  29.9020u {vddd}
+ )

.control
set num_threads=1
ac lin 1 100k 100k
let normal_gain_db = db(v(lp) - v(ln))
echo "normal_gain_db = $&normal_gain_db"
* KLU solves the larger matrix of the extracted macro faster than the
* default sparse solver (a 1.2 us stretch of this transient took 238 s
* against 291 s at tt_3v3_27c), with the same test gain to the last digit
* printed at ss_3v0_m40c and ss_3v0_85c.
option method=gear reltol=1e-4 trtol=1 klu
* Steps of at most 20 ns, and a truncation-error tolerance seven times
* tighter than the default (trtol=1): with longer steps the first steps
* past a pin's edge failed to converge at one corner or another (Hogback
* design failures, section 9).
tran 2n 50.9u 0 20n
let bus = v(busp) - v(busn)
meas tran bus0lo find bus at=10.3000u
meas tran tin0lo find v(dtin) at=10.3000u
echo "tap_reading tap=0 tin=$&tin0lo bus=$&bus0lo"
meas tran bus0hi find bus at=19.3300u
meas tran tin0hi find v(dtin) at=19.3300u
echo "tap_reading tap=0 tin=$&tin0hi bus=$&bus0hi"
meas tran bus1hi find bus at=24.8000u
meas tran tin1hi find v(dtin) at=24.8000u
echo "tap_reading tap=1 tin=$&tin1hi bus=$&bus1hi"
meas tran bus1lo find bus at=29.8300u
meas tran tin1lo find v(dtin) at=29.8300u
echo "tap_reading tap=1 tin=$&tin1lo bus=$&bus1lo"
meas tran bus2lo find bus at=35.3000u
meas tran tin2lo find v(dtin) at=35.3000u
echo "tap_reading tap=2 tin=$&tin2lo bus=$&bus2lo"
meas tran bus2hi find bus at=40.3300u
meas tran tin2hi find v(dtin) at=40.3300u
echo "tap_reading tap=2 tin=$&tin2hi bus=$&bus2hi"
meas tran bus3hi find bus at=45.8000u
meas tran tin3hi find v(dtin) at=45.8000u
echo "tap_reading tap=3 tin=$&tin3hi bus=$&bus3hi"
meas tran bus3lo find bus at=50.8300u
meas tran tin3lo find v(dtin) at=50.8300u
echo "tap_reading tap=3 tin=$&tin3lo bus=$&bus3lo"
linearize v(vdd) v(xdut.en_norm) v(xdut.en_test)
let both = (v(xdut.en_norm) gt v(vdd)/2) * (v(xdut.en_test) gt v(vdd)/2)
let enable_overlap_ns = mean(both) * length(both) * 2
echo "enable_overlap_ns = $&enable_overlap_ns"
.endc

.end
