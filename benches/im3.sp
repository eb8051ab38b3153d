* im3: two tones at 4.9 and 5.1 MHz, 0.8 V p-p differential at the load

.include ../spice/hogback.spice
.include harness.spice

.param tone=0.0134

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}
iref  vref iref 50u

* two tones in series on each side, set to 0.2 V a tone at the load
vcm   cm   0 {vdd/2}
vsp1  sp1  cm  dc 0 ac 0.5     sin(0 {tone/2} 4.9meg)
vsp2  sp   sp1 dc 0            sin(0 {tone/2} 5.1meg)
vsn1  sn1  cm  dc 0 ac 0.5 180 sin(0 {-tone/2} 4.9meg)
vsn2  sn   sn1 dc 0            sin(0 {-tone/2} 5.1meg)
rsp   sp   inp 100 noisy=0
rsn   sn   inn 100 noisy=0

xdut  vdd vddd 0 inp inn outp outn iref tin busp busn tclk trst_n tmode tsel1 tsel0 hogback
xload vdd 0 outp outn lp ln hb_quad
xpins 0 tclk trst_n tmode tsel1 tsel0 hb_pins_normal
rtin  tin cm 1k
cbp   busp 0 100p
cbn   busn 0 100p

.control
set num_threads=1
ac lin 1 5meg 5meg
let tone_in = 0.2 / mag(v(lp) - v(ln))
echo "tone_in_v = $&tone_in"
alterparam tone = $&tone_in
reset
option method=gear reltol=1e-4
tran 4n 12u 0 4n
linearize v(lp) v(ln)
let vout = v(lp) - v(ln)
wrdata im3.dat vout
.endc

.end
