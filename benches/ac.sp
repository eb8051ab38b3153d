* ac: gain and bandwidth from the 100 ohm source to the load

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
xpins 0 tclk trst_n tmode tsel1 tsel0 hb_pins_normal
rtin  tin cm 1k
cbp   busp 0 100p
cbn   busn 0 100p

.control
set num_threads=1
ac dec 40 100k 1g
let gain = vdb(lp, ln) - vdb(sp, sn)
meas ac gain_db find gain at=1meg
let edge = gain_db - 3
meas ac bw when gain=edge fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
let phase_deg = cph(v(lp) - v(ln)) * 180 / pi
wrdata ac_sweep.dat gain phase_deg
.endc

.end
