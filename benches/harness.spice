* ----------------------------------------------------------------------------
* harness.spice : load and pin drivers shared by the testbenches
* ----------------------------------------------------------------------------

* switch quad held in one phase, 1 pF a far node
.subckt hb_quad vdd vss outp outn lp ln
xq1  outp vdd lp vss  sg13_hv_nmos w=20u l=0.45u ng=4
xq2  outn vdd ln vss  sg13_hv_nmos w=20u l=0.45u ng=4
xq3  outp vss ln vss  sg13_hv_nmos w=20u l=0.45u ng=4
xq4  outn vss lp vss  sg13_hv_nmos w=20u l=0.45u ng=4
cl1  lp vss 1p
cl2  ln vss 1p
.ends hb_quad

* test pins at rest: normal mode, tclk stopped, reset held
.subckt hb_pins_normal vss tclk trst_n tmode tsel1 tsel0
r1  tclk   vss 1k
r2  trst_n vss 1k
r3  tmode  vss 1k
r4  tsel1  vss 1k
r5  tsel0  vss 1k
.ends hb_pins_normal
