* function: whole amplifier in transient, 5 MHz tone

.include ../spice/hogback.spice
.include harness.spice

.param fsig=5meg vin_pk=0.0268

* supplies and reference
vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}
iref  vref iref 50u

* 100 ohm source per side, centred on vdd/2
vcm   cm   0 {vdd/2}
vsp   sp   cm sin(0 {vin_pk/2} {fsig})
vsn   sn   cm sin(0 {-vin_pk/2} {fsig})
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
option method=gear reltol=1e-4
tran 2n 3u 0 4n
linearize v(lp) v(ln) v(sp) v(sn)
let vin = v(sp) - v(sn)
let vout = v(lp) - v(ln)
wrdata function.dat vin vout
.endc

.end
