* powerup: settling after power-up in both supply orders, trst_n left open

.include ../spice/hogback.spice
.include harness.spice

.param t_vdd=0.1u t_vddd=15u t_vddd_rise=2u

* supplies: the ramps serve the transients, which start from zero (uic),
* and the DC values the closing operating points. With every leaf cell
* extracted, a 1 us rise of vddd stopped the vdd-first run at ss_3v0_m40c
* on a 2.5e-20 s step as vddd passed 0.43 V, with each step limit, trtol,
* gmin and shunt capacitor tried and with KLU; it runs through with a 2 us
* rise (Hogback design failures, section 26).
vdd   vdd  0 dc {vdd}  pwl(0 0 {t_vdd}  0 {t_vdd+1u}  {vdd})
vddd  vddd 0 dc {vddd} pwl(0 0 {t_vddd} 0 {t_vddd+t_vddd_rise} {vddd})
vref  vref 0 dc {vdd}  pwl(0 0 {t_vdd}  0 {t_vdd+1u}  {vdd})
iref  vref iref dc 50u pwl(0 0 {t_vdd} 0 {t_vdd+1u} 50u)

* 10 mV differential input, so a dead stage cannot pass for a settled output
ecm   cm   0 vdd 0 0.5
vsp   sp   cm dc 5m  ac 0.5
vsn   sn   cm dc -5m ac 0.5 180
rsp   sp   inp 100 noisy=0
rsn   sn   inn 100 noisy=0

xdut  vdd vddd 0 inp inn outp outn iref tin busp busn tclk trst_n tmode tsel1 tsel0 hogback
xload vdd 0 outp outn lp ln hb_quad
rclk  tclk  0 1k
rmode tmode 0 1k
rsel1 tsel1 0 1k
rsel0 tsel0 0 1k
rtin  tin cm 1k
cbp   busp 0 100p
cbn   busn 0 100p

* The transients start from zero with uic, and their first time point needs
* the plain Newton iteration that the configuration's noopiter skips.
.option noopiter=0

.control
set num_threads=1
* trtol 3 (ngspice's default is 7) holds the time step tighter to the
* truncation error: with the default, the vdd-first run at ss_3v0_m40c
* stopped on a step of 2.5e-20 s at 15.46 us, as vddd rises through 0.5 V.
* With every leaf cell extracted the vdd-first run at sf_3v6_m40c stopped
* the same way at 0.52 us, as vdd rose, with trtol 3 or 1, and ran through
* with the largest step at 10 ns.
option method=gear reltol=1e-4 trtol=3
tran 5n 30u 0 10n uic
let vcm = (v(outp) + v(outn)) / 2
let vod = v(lp) - v(ln)
wrdata powerup_vdd_first.dat v(vdd) vcm vod
alterparam t_vdd=2u
alterparam t_vddd=0.1u
reset
tran 5n 30u 0 10n uic
let vcm = (v(outp) + v(outn)) / 2
let vod = v(lp) - v(ln)
wrdata powerup_vddd_first.dat v(vdd) vcm vod
ac lin 1 100k 100k
let normal_gain_db = db(v(lp) - v(ln))
echo "normal_gain_db = $&normal_gain_db"

* output at zero input, which holds the same offset as the settled output
alter vsp dc=0
alter vsn dc=0
op
let zero_input_vod = v(lp) - v(ln)
echo "zero_input_vod = $&zero_input_vod"
.endc

.end
