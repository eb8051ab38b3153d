* noise: input-referred density at 1 MHz, source noise excluded

.include ../spice/hogback.spice
.include harness.spice

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}
iref  vref iref 50u

vcm   cm   0 {vdd/2}
vsp   sp   cm dc 0 ac 1
rsp   sp   inp 100 noisy=0
rsn   cm   inn 100 noisy=0

xdut  vdd vddd 0 inp inn outp outn iref tin busp busn tclk trst_n tmode tsel1 tsel0 hogback
xload vdd 0 outp outn lp ln hb_quad
xpins 0 tclk trst_n tmode tsel1 tsel0 hb_pins_normal
rtin  tin cm 1k
cbp   busp 0 100p
cbn   busn 0 100p

.control
set num_threads=1
noise v(lp, ln) vsp lin 1 1meg 1meg
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
let on_nv = onoise_spectrum * 1e9
echo "output_nv = $&on_nv"

* spectrum for the datasheet
noise v(lp, ln) vsp dec 20 100k 100meg
setplot noise2
let vn_density = inoise_spectrum
wrdata noise_sweep.dat vn_density
.endc

.end
